#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "app/net_bench.hpp"
#include "app/sta_path.hpp"
#include "app/withheld.hpp"
#include "rc/ladder.hpp"
#include "spice/cache.hpp"
#include "spice/session.hpp"
#include "writers/spef.hpp"

namespace bnc::app {

// the one ladder of a point's path design: R and C of the net part, N the larger of the two edges'
// counts, since one SPEF file and one reference deck hold both edges
rc::Ladder path_ladder(const WithheldPoint& point, const CornerLibraries& libraries,
                       const std::filesystem::path& tables_folder, const std::string& kit);

// the SPEF net of a path design: the net's driver as instance launch, its receiver as capture, over
// the ladder
writers::SpefNet path_spef_net(const rc::Net& net, const rc::Ladder& ladder);

// the ngspice path runs of both edges of every point in one session: the driver cell, the ladder and the
// receiving flop's transistors at its D pin. A failed point is listed in `failures` and left out
std::vector<ReferenceTiming> run_path_share(spice::Session& session, const std::string& kit,
                                            const std::vector<WithheldPoint>& points,
                                            const std::filesystem::path& own_folder,
                                            const std::filesystem::path& tables_folder,
                                            const spice::ReferenceCache* cache, std::vector<std::string>& failures);

// one point at one data edge at capture/D: ngspice and OpenSTA with the kit's and the own Liberty
struct StaEdgeOutcome {
    std::string point;
    std::string corner;
    std::string cell;
    double length_um = 0;
    spice::Edge edge = spice::Edge::rise;
    double ngspice_s = 0;
    double kit_s = 0;
    double own_s = 0;
    double ngspice_seconds = 0;
    bool cached = false;
};

// |sta - ngspice| / ngspice in percent; a reference at or below zero or a non-finite value throws
double path_error_pct(double sta_s, double ngspice_s);

// worst and median of the path errors of one class over the outcomes, and where the worst lies; no
// outcome or a non-finite value throws
struct PathFigures {
    double worst_pct = 0;
    std::string worst_where;
    double median_pct = 0;
};
PathFigures path_figures(const std::vector<StaEdgeOutcome>& outcomes, bool own);

// the SDF check: OpenSTA's interconnect delay of the net over the net part's prediction of the wire's
// own delay (wire end less the table's delay at Ceff); a value that is not finite and positive throws.
// The sign-off rows hold it between 1/1.5 and 1.5, where a factor of 2 either way falls outside
double sdf_wire_ratio(double sdf_s, double predicted_s);

// of two ratios, the one farther from 1 by its logarithm, the first where both are as far; a ratio that
// is not finite and positive throws
double farther_from_one(double first, double second);

// Markdown of both classes' errors per corner and cell, the SDF check and every point edge, with the
// command that made it in its first line
std::string sta_report(const std::vector<StaEdgeOutcome>& outcomes, const std::vector<std::string>& sdf_lines,
                       double sta_seconds, double ngspice_seconds, int ngspice_runs, const std::string& command_line);

}
