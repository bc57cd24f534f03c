#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

#include "liberty/parser.hpp"
#include "liberty/table.hpp"

namespace bnc::liberty {

// a unit attribute as written ("1ns") and its size in SI units (1e-9)
struct Unit {
    std::string text;
    double si = 0;
    int line = 0;
};

struct Units {
    std::optional<Unit> time;
    std::optional<Unit> capacitance;
    std::optional<Unit> voltage;
    std::optional<Unit> current;
    std::optional<Unit> resistance;
    std::optional<Unit> leakage_power;
};

// the header's delay and slew thresholds in percent of the supply, and the slew derate
struct Thresholds {
    double input_rise = 0;
    double input_fall = 0;
    double output_rise = 0;
    double output_fall = 0;
    double slew_lower_rise = 0;
    double slew_lower_fall = 0;
    double slew_upper_rise = 0;
    double slew_upper_fall = 0;
    double slew_derate = 0;
};

struct TableTemplate {
    std::string name;
    std::vector<std::string> variables;                  // variable_1, variable_2, ...
    std::vector<std::optional<std::vector<double>>> indices;   // index_1, index_2, ... where given
    int line = 0;
};

struct Timing {
    std::string related_pin;   // as written, which may name several pins
    std::string timing_type;   // empty where the file gives none
    std::string timing_sense;
    std::string when;
    std::map<std::string, Table> tables;            // every table group, by its type
    std::map<std::string, std::string> attributes;  // every simple attribute as written
    int line = 0;

    // the table of that type, or null
    const Table* table(std::string_view type) const;
};

struct Pin {
    std::string name;
    std::string direction;
    std::optional<double> capacitance;
    std::string function;
    std::vector<Timing> timings;
    std::map<std::string, std::string> attributes;
    int line = 0;
};

// an ff or latch group: its two state variables and its attributes (clocked_on, next_state, ...)
struct StateGroup {
    std::string type;
    std::vector<std::string> variables;
    std::map<std::string, std::string> attributes;
    int line = 0;
};

struct Cell {
    std::string name;
    std::vector<Pin> pins;
    std::vector<StateGroup> state_groups;   // ff and latch, in file order
    std::map<std::string, std::string> attributes;
    int line = 0;

    const Pin* pin(std::string_view name) const;
    bool sequential() const { return !state_groups.empty(); }
};

struct Library {
    std::filesystem::path source;
    std::string name;
    Units units;

    std::optional<double> input_threshold_pct_rise;
    std::optional<double> input_threshold_pct_fall;
    std::optional<double> output_threshold_pct_rise;
    std::optional<double> output_threshold_pct_fall;
    std::optional<double> slew_lower_threshold_pct_rise;
    std::optional<double> slew_lower_threshold_pct_fall;
    std::optional<double> slew_upper_threshold_pct_rise;
    std::optional<double> slew_upper_threshold_pct_fall;
    std::optional<double> slew_derate_from_library;
    std::optional<double> nom_process;
    std::optional<double> nom_voltage;
    std::optional<double> nom_temperature;

    std::map<std::string, TableTemplate> templates;   // lu_table_template groups by name
    std::vector<Cell> cells;

    // the cell of that name, or null
    const Cell* cell(std::string_view name) const;
    // every threshold and the derate, where one missing from the header throws Error
    Thresholds thresholds() const;
};

// every error names SOURCE and the line
Library read_liberty(std::string_view text, const std::string& source);

Library read_liberty_file(const std::filesystem::path& file);

}
