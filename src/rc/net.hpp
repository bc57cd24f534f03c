#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace bnc::rc {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one wire on one routing metal, with grounded neighbours on both sides at one spacing, or none
struct Wire {
    std::string layer;
    double width_um = 0;
    double length_um = 0;
    std::optional<double> spacing_um;
};

struct Net {
    std::string name;
    std::string driver_cell;
    std::string driver_pin;
    Wire wire;
    std::string receiver_cell;
    std::string receiver_pin;
    int line = 0;   // in the file it was read from
};

// a TOML file of [[net]] tables (name, driver = "CELL/PIN", layer, width_um, length_um, spacing_um
// where neighbours stand, receiver = "CELL/PIN"); a missing or garbled key, an unknown key, a
// non-positive size or a name given twice throws Error naming the file and the net
std::vector<Net> read_nets(const std::filesystem::path& file);

// resistance and capacitance per um of a wire
struct PerLength {
    double r_ohm_per_um = 0;
    double c_f_per_um = 0;   // ground plus coupling to the grounded neighbours
};

enum class CapacitanceSource { table, formula };

// R from the ITF's sheet resistance over the width; C from the committed per-length table of the
// layer (tables/LAYER.csv), interpolated in width and spacing and never past the table's range, or from
// the fitted formula where asked. A layer, width or spacing outside what the table holds throws Error
PerLength per_length(const Wire& wire, const std::filesystem::path& tables_folder, const std::string& kit,
                     CapacitanceSource source = CapacitanceSource::table);

}
