#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace bnc::kit {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class LayerKind { dielectric, conductor };

struct Layer {
    LayerKind kind = LayerKind::dielectric;
    std::string name;
    int line = 0;

    double thickness_um = 0;
    double bottom_um = 0;
    double top_um = 0;

    // dielectric only
    double relative_permittivity = 0;

    // conductor only; layer_type is empty for a routing metal
    double min_width_um = 0;
    double min_spacing_um = 0;
    double sheet_ohm = 0;
    std::string layer_type;

    bool is_metal() const { return kind == LayerKind::conductor && layer_type.empty(); }
};

struct Via {
    std::string name;
    std::string from;
    std::string to;
    double area_um2 = 0;
    double ohm_per_via = 0;
    int line = 0;
};

struct Stack {
    std::filesystem::path source;
    std::string technology;
    std::vector<Layer> layers;   // in the order of the file, top down
    std::vector<Via> vias;
    std::vector<std::string> notes;

    // first layer of that name, or null
    const Layer* find(std::string_view name) const;
    // throws Error naming the layer and the file
    const Layer& conductor(std::string_view name) const;
    // routing metals, bottom up
    std::vector<const Layer*> metals() const;
    // the dielectric listed directly above a conductor, which holds it
    const Layer& holding_dielectric(const Layer& conductor) const;
};

Stack read_itf(const std::filesystem::path& file);

// an unknown kit throws Error
void check_kit(const std::string& kit);

// the typical ITF of a kit under $PDK_ROOT; an unknown kit or a missing file throws Error
std::filesystem::path itf_path(const std::string& kit);

inline constexpr std::string_view default_kit = "ihp-sg13g2";

}
