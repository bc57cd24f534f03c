#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "app/net_figures.hpp"
#include "app/reference_runs.hpp"
#include "liberty/library.hpp"

namespace bnc::app {

// the rows of the points file at the corners, each once under every side state that the fixture runs for
// its arc, in file order. A row that names a side state, an arc that leaves no side pin free, a corner that
// holds no row and a point given twice throw
std::vector<ReferenceRow> side_state_rows(const std::vector<ReferenceRow>& points,
                                          const std::vector<std::string>& corners);

// the group of the output's timing from the related pin that holds no when condition; a cell, pin or group
// that is missing, or two such groups, throw
const liberty::Timing& unconditional_timing(const liberty::Library& library, const std::string& cell,
                                            const std::string& related_pin, const std::string& output);

// one point of an arc with free side pins: every state's run, the largest delay and the largest
// transition over them, and the table read there
struct SideStatePoint {
    ReferenceRow row;   // with no side state
    std::vector<ReferenceValue> states;
    double reference_delay_ns = 0;
    std::string delay_state;
    double reference_transition_ns = 0;
    std::string transition_state;
    double table_delay_ns = 0;
    double table_transition_ns = 0;
    // |table - reference| over max(pct of the reference, ps)
    double delay_ratio = 0;
    double transition_ratio = 0;
};

// the library's tables against the largest delay and the largest transition over the states of each
// point. A point whose states are not all among the values, a value that is not finite and positive, a
// point outside the table's grid, a library of another corner and a missing table throw
std::vector<SideStatePoint> compare_side_states(const liberty::Library& library, const std::vector<ReferenceRow>& rows,
                                                const std::vector<ReferenceValue>& values, const ClassBound& bound);

struct SideStateSummary {
    double worst_ratio = 0;
    double worst_delay_ratio = 0;
    double worst_transition_ratio = 0;
    std::string worst_where;
    // delays and transitions past the bound
    int misses = 0;
    int points = 0;
};

// no point, or a ratio that is not finite, throws
SideStateSummary summarise_side_states(const std::vector<SideStatePoint>& points);

// Markdown of every point with the command that made it in its first line
std::string side_state_report(const std::vector<SideStatePoint>& points, const ClassBound& bound,
                              const std::string& command_line);

}
