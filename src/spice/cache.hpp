#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace bnc::spice {

// SHA-256 of the bytes, as 64 lower-case hex digits (FIPS 180-4)
std::string sha256_hex(std::string_view bytes);

// SHA-256 over the source files of the delay and slew measurement and of the arc runs, taken when
// the build was configured
std::string measurement_source_hash();

// the bytes of a file; a missing or unreadable file throws Error
std::string file_bytes(const std::filesystem::path& file);

// every OSDI library that a .spiceinit loads, with $PDK_ROOT and $PDK expanded as ngspice does; a
// library that does not exist throws Error, since ngspice would run without its devices
std::vector<std::filesystem::path> osdi_libraries(const std::filesystem::path& spiceinit,
                                                  const std::string& pdk_root, const std::string& pdk);

// a model library and every file it includes (.include and .lib with a file), relative to the
// including file's folder, each once; a file that does not exist throws Error
std::vector<std::filesystem::path> model_files(const std::filesystem::path& library);

// everything a reference result depends on. Files enter by their content, never by name or date.
struct KeyParts {
    std::string deck;                  // the rendered deck, with corner section, temperature and supply
    std::string point;                 // the point as text: arc, edge, slew, load, time step, window
    std::string thresholds;            // the header's thresholds and derate as text
    std::string measurement_source;    // hash of the measurement code's source, built into the binary
    std::filesystem::path netlist;     // the cell netlist file
    std::filesystem::path models;      // the corner library; its includes enter too
    std::filesystem::path spiceinit;   // and every OSDI library it loads
    std::string pdk_root;
    std::string pdk;
    std::string ngspice_version;       // as libngspice reports it
    std::filesystem::path ngspice_library;
};

std::string reference_key(const KeyParts& parts);

// results by key in a folder outside the CMake tree: $BLOCKNETCAP_CACHE, or
// ${XDG_CACHE_HOME:-$HOME/.cache}/blocknetcap/reference. A value is written to a temporary file and
// renamed, so a reader in another worker process sees all of it or nothing.
class ReferenceCache {
public:
    explicit ReferenceCache(std::filesystem::path folder);
    static std::filesystem::path default_folder();

    std::optional<std::string> find(const std::string& key) const;
    void store(const std::string& key, const std::string& value) const;
    const std::filesystem::path& folder() const { return folder_; }

private:
    std::filesystem::path file_of(const std::string& key) const;
    std::filesystem::path folder_;
};

}
