#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "app/net_figures.hpp"
#include "app/withheld.hpp"
#include "liberty/library.hpp"
#include "rc/ladder.hpp"
#include "rc/net.hpp"
#include "spice/cache.hpp"
#include "spice/session.hpp"

namespace bnc::app {

// the corners asked for, else the one in $SIGNOFF_CORNER; neither throws naming the command
std::vector<std::string> corners_or_signoff(const std::vector<std::string>& corners, const std::string& command);

// the points of the files, where a name given in two files throws. With `only`, those points in that
// order (a worker's share), else every point at the corners, each of which must be a corner of the
// reference runs and hold a point. Errors name the command
std::vector<WithheldPoint> select_points(const std::vector<std::string>& files, const std::vector<std::string>& only,
                                         const std::vector<std::string>& corners, const std::string& command);

// the own Liberty of a corner, blocknetcap_CORNER.lib in the folder; a missing file, or a library whose
// nominal temperature or voltage is not the corner's, throws
liberty::Library own_liberty(const std::filesystem::path& folder, const std::string& corner);

// the own Liberty (blocknetcap_CORNER.lib in the folder) and the kit's shipped one of a corner
struct CornerLibraries {
    liberty::Library own;
    liberty::Library kit;
};
CornerLibraries corner_libraries(const std::string& kit, const std::string& corner,
                                 const std::filesystem::path& own_folder);

// the arc of the net's driver output from the related pin; a cell, pin or arc that is not there throws
const liberty::Timing& driver_arc(const liberty::Library& library, const WithheldPoint& point);

// the ladder of the point, with R at the own library's temperature, the receiver pin's capacitance
// from the own library, and N chosen on the own class's Thevenin source; then both classes'
// predictions on that same ladder. The reference fields stay empty. Any failure throws naming the point
NetPointOutcome predict_point(const WithheldPoint& point, spice::Edge edge, const CornerLibraries& libraries,
                              const std::filesystem::path& tables_folder, const std::string& kit);

// the reference runs of a worker: point, edge, delay and slew in seconds, the run's wall time and
// whether the cache held it
struct ReferenceTiming {
    std::string point;
    spice::Edge edge = spice::Edge::rise;
    double delay_s = 0;
    double slew_s = 0;
    double seconds = 0;
    bool cached = false;
};
std::string reference_timings_csv(const std::vector<ReferenceTiming>& timings);
// a missing or garbled file, or a row that is not finite, throws naming the line
std::vector<ReferenceTiming> read_reference_timings(const std::filesystem::path& file);

// one point's reference run at one output edge on the given ladder, through the cache: the driver
// cell drives the ladder into a capacitor of the ladder's receiver_f or, with `receiving_cell`, into the
// receiver cell's transistors at its pin. An arc with other than one side state throws
ReferenceTiming reference_timing(spice::Session& session, const std::string& kit, const WithheldPoint& point,
                                 spice::Edge edge, const rc::Ladder& ladder, const spice::Thresholds& thresholds,
                                 const spice::ReferenceCache* cache, bool receiving_cell);

// the reference runs of both edges of every point in one session, each on the ladder that
// predict_point gives it, through the cache where one is given. A failed point is listed in `failures`
// and left out
std::vector<ReferenceTiming> run_reference_share(spice::Session& session, const std::string& kit,
                                                 const std::vector<WithheldPoint>& points,
                                                 const std::filesystem::path& own_folder,
                                                 const std::filesystem::path& tables_folder,
                                                 const spice::ReferenceCache* cache, std::vector<std::string>& failures);

// the points dealt out in turn to `jobs` worker processes of this program (`SUBCOMMAND --only`), each in a
// folder of its own; the timings of every point that a worker gave back. Each failed worker is listed
// in `failures`
std::vector<ReferenceTiming> run_net_workers(const std::filesystem::path& program, const std::vector<WithheldPoint>& points,
                                             const std::vector<std::string>& worker_arguments, int jobs,
                                             const std::filesystem::path& work_folder,
                                             std::vector<std::string>& failures, const std::string& subcommand = "net");

// the reference timing of each outcome, by point and edge; an outcome without one throws
void attach_references(std::vector<NetPointOutcome>& outcomes, const std::vector<ReferenceTiming>& timings);

// Markdown of both classes' figures per arc group and corner, of the groups left out of a class, and of
// every point, with the command
// that made it in its first line
std::string net_report(const std::vector<NetPointOutcome>& outcomes, const ClassBound& own, const ClassBound& kit,
                       const std::vector<LeftOut>& left_out, const std::vector<LeftOutFigures>& missed,
                       const liberty::Thresholds& header, const std::string& command_line);

}
