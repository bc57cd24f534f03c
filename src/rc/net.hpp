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
    std::string note;        // empty, or where the table's rows with neighbours do not form a full grid
};

enum class CapacitanceSource { table, formula };

// R from the ITF's sheet resistance over the width; C from the committed per-length table of the
// layer (tables/LAYER.csv), interpolated in width and spacing and never past the table's range, or from
// the fitted formula where asked. A layer, width or spacing outside what the table holds throws Error.
// The formula source throws Error as well, because no fitted formula gives the C of such a wire (the
// fits of Eq. 3.12 give the coupling of two lines alone, and their coefficients are written only into
// the fit report)
PerLength per_length(const Wire& wire, const std::filesystem::path& tables_folder, const std::string& kit,
                     CapacitanceSource source = CapacitanceSource::table);

// one row of a per-length table file
struct TableRow {
    double width_um = 0;
    double spacing_um = 0;   // 0 without neighbours
    int neighbours = 0;      // 0 or 2
    double total_af_per_um = 0;
    std::string where;       // file:line
};

// the rows of one per-length table file (tables/LAYER.csv), which must all be of that layer; a garbled
// row or a row given twice throws Error naming the file and line
std::vector<TableRow> read_table(const std::filesystem::path& file, const std::string& layer);

// C per um of a wire from one per-length table file: linear in width over the rows without
// neighbours, or linear in spacing along each width and then linear in width over the rows with two
// neighbours, which is bilinear on a full grid. A width or spacing past the rows, a garbled row, a row
// of another layer or a row given twice throws Error naming the file
struct TableCapacitance {
    double c_f_per_um = 0;
    std::string note;   // names the missing rows where the rows with neighbours do not form a full grid
};
TableCapacitance table_capacitance(const Wire& wire, const std::filesystem::path& table_file);

// the first-order temperature coefficient of a metal's sheet resistance, R(T) = R(T0) (1 + tc1 (T - T0)),
// and the temperatures over which it was extracted
struct TemperatureCoefficient {
    std::string layer;
    double reference_celsius = 0;
    double tc1_per_kelvin = 0;
    double lowest_celsius = 0;
    double highest_celsius = 0;
    int line = 0;
};

// tables/metal_temperature.csv, taken from the kit's process specification; a garbled row or a layer
// given twice throws Error naming the file and line
inline constexpr const char* temperature_file = "metal_temperature.csv";
std::vector<TemperatureCoefficient> read_temperature_coefficients(const std::filesystem::path& file);

// 1 + tc1 (T - T0) of the layer; a layer without a row, or a temperature that is not finite or lies
// outside the range of its row, throws Error
double resistance_factor(const std::vector<TemperatureCoefficient>& coefficients, const std::string& layer,
                         double celsius);

// per_length with R at the given temperature, by the coefficient of the layer in the tables folder's
// temperature file; C does not depend on temperature
PerLength per_length_at(const Wire& wire, const std::filesystem::path& tables_folder, const std::string& kit,
                        double celsius, CapacitanceSource source = CapacitanceSource::table);

}
