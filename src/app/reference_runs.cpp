#include "app/reference_runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "geometry/csv.hpp"
#include "kit/netlist.hpp"
#include "writers/subckt.hpp"

namespace bnc::app {

namespace {

const std::string points_header = "cell,related_pin,output,edge,corner,slew_ns,load_pf";
// the same with the levels of the side pins, for arcs that leave some free
const std::string side_points_header = points_header + ",side";
const std::string value_fields = ",step_ps,delay_ns,transition_ns";

// the first line that is not empty or a comment
std::string header_of(const std::filesystem::path& file)
{
    std::ifstream in(file);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!line.empty() && line[0] != '#')
            return line;
    }
    return {};
}

std::string exact(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string figure(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

double positive(const std::string& text, const std::string& what)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value) || value <= 0)
        throw std::invalid_argument(what + " '" + text + "' is not a finite positive number");
    return value;
}

}

spice::Thresholds kit_header_thresholds() { return {50, 50, 50, 50, 20, 80, 20, 80, 1}; }

std::vector<ReferenceRow> read_reference_points(const std::filesystem::path& file)
{
    std::vector<ReferenceRow> rows;
    const bool sided = header_of(file) == side_points_header;
    const std::size_t count = sided ? 8 : 7;
    geometry::read_csv_rows<std::runtime_error>(
        file, sided ? side_points_header : points_header, "", "the points file",
        [&](const std::vector<std::string>& fields, const std::string& where) {
            if (fields.size() != count)
                throw std::runtime_error(where + ": expected " + std::to_string(count) + " fields, found "
                                         + std::to_string(fields.size()));
            try {
                for (std::size_t index = 0; index < 5; ++index)
                    if (fields[index].empty())
                        throw std::invalid_argument("field " + std::to_string(index + 1) + " is empty");
                ReferenceRow row;
                row.cell = fields[0];
                row.arc = {fields[1], fields[2], spice::parse_edge(fields[3])};
                row.corner = fields[4];
                row.point = {positive(fields[5], "the slew"), positive(fields[6], "the load")};
                if (sided)
                    row.arc.side = fields[7];
                rows.push_back(row);
            } catch (const std::exception& error) {
                throw std::runtime_error(where + ": cannot read the row (" + error.what() + ")");
            }
        });
    return rows;
}

spice::KeyParts reference_key_parts(spice::Session& session, const std::string& kit, const spice::ArcBench& bench,
                                    const ReferenceRow& row, const spice::Thresholds& thresholds, double step_seconds)
{
    spice::KeyParts parts;
    for (const auto& line : bench.deck(row.point).lines)
        parts.deck += line + "\n";
    parts.point = row.cell + " " + row.arc.related_pin + " " + row.arc.output + " "
                  + spice::edge_name(row.arc.output_edge) + (row.arc.side.empty() ? "" : " [" + row.arc.side + "]") + " "
                  + row.corner + " slew " + exact(row.point.slew_ns)
                  + " load " + exact(row.point.load_pf) + " step " + exact(step_seconds);
    for (double value : {thresholds.input_rise_pct, thresholds.input_fall_pct, thresholds.output_rise_pct,
                         thresholds.output_fall_pct, thresholds.slew_lower_rise_pct, thresholds.slew_upper_rise_pct,
                         thresholds.slew_lower_fall_pct, thresholds.slew_upper_fall_pct, thresholds.slew_derate})
        parts.thresholds += exact(value) + " ";
    parts.measurement_source = spice::measurement_source_hash();
    parts.netlist = bench.netlist();
    parts.models = spice::mos_corner_library(kit);
    parts.spiceinit = spice::kit_spiceinit(kit);
    const char* root = std::getenv("PDK_ROOT");
    parts.pdk_root = root != nullptr ? root : "";
    parts.pdk = kit;
    parts.ngspice_version = session.version();
    parts.ngspice_library = spice::Session::library_file();
    return parts;
}

namespace {

struct Measured {
    double delay_ns;
    double transition_ns;
    bool cached;
};

// from the cache where the point's key is there, else from a run of the bench that is then stored
Measured measured_point(spice::Session& session, const std::string& kit, spice::ArcBench& bench,
                        const ReferenceRow& row, const spice::Thresholds& thresholds, double step_seconds,
                        const spice::ReferenceCache* cache)
{
    std::string key;
    if (cache != nullptr) {
        key = spice::reference_key(reference_key_parts(session, kit, bench, row, thresholds, step_seconds));
        if (const auto stored = cache->find(key)) {
            std::istringstream text(*stored);
            double delay_ns = 0;
            double transition_ns = 0;
            if (!(text >> delay_ns >> transition_ns) || !std::isfinite(delay_ns) || !std::isfinite(transition_ns))
                throw std::runtime_error("the cached result " + key + " is garbled");
            return {delay_ns, transition_ns, true};
        }
    }

    const spice::PointRun run = bench.run(row.point);
    const Measured measured{run.timing.delay * 1e9, run.timing.slew * 1e9, false};
    if (cache != nullptr)
        cache->store(key, exact(measured.delay_ns) + " " + exact(measured.transition_ns) + "\n");
    return measured;
}

spice::ArcSetup net_setup(const std::string& kit, const NetPoint& point, const spice::Thresholds& thresholds,
                          double step_seconds, const std::filesystem::path& netlist)
{
    spice::ArcSetup setup{kit, point.cell, point.arc, point.corner, thresholds, step_seconds, {}, netlist};
    setup.wire = ladder_wire(point.ladder);
    return setup;
}

spice::ArcSetup path_setup(const std::string& kit, const PathPoint& point, const spice::Thresholds& thresholds,
                           double step_seconds, const std::filesystem::path& netlist)
{
    spice::ArcSetup setup = net_setup(kit, point.net, thresholds, step_seconds, netlist);
    setup.wire->receiver = point.receiver;
    return setup;
}

ReferenceRow net_row(const NetPoint& point)
{
    return {point.cell, point.arc, point.corner, {point.slew_ns, (point.ladder.c_f + point.ladder.receiver_f) * 1e12}};
}

}

spice::Wire ladder_wire(const rc::Ladder& ladder)
{
    const std::string name = "wire";
    const std::string title = "ladder of " + std::to_string(ladder.sections) + " sections, "
                              + writers::spice_number(ladder.r_ohm) + " ohm, " + writers::spice_number(ladder.c_f) + " F";
    return {writers::ladder_subckt(ladder, name, title), name, ladder.r_ohm, ladder.c_f, ladder.receiver_f};
}

std::string net_point_key(spice::Session& session, const std::string& kit, const NetPoint& point,
                          const spice::Thresholds& thresholds, double step_seconds,
                          const std::filesystem::path& deck_template, const std::filesystem::path& netlist)
{
    const spice::ArcBench bench(session, net_setup(kit, point, thresholds, step_seconds, netlist), deck_template);
    return spice::reference_key(reference_key_parts(session, kit, bench, net_row(point), thresholds, step_seconds));
}

NetValue run_net_point(spice::Session& session, const std::string& kit, const NetPoint& point,
                       const spice::Thresholds& thresholds, const std::filesystem::path& study_file,
                       const spice::ReferenceCache* cache, double step_ps,
                       const std::filesystem::path& deck_template, const std::filesystem::path& netlist)
{
    const double step = step_ps > 0 ? step_ps * 1e-12 : spice::study_step_seconds(study_file, point.cell, point.corner);
    spice::ArcBench bench(session, net_setup(kit, point, thresholds, step, netlist), deck_template);
    const Measured measured = measured_point(session, kit, bench, net_row(point), thresholds, step, cache);
    return {step * 1e12, measured.delay_ns, measured.transition_ns, measured.cached};
}

std::string path_point_key(spice::Session& session, const std::string& kit, const PathPoint& point,
                           const spice::Thresholds& thresholds, double step_seconds,
                           const std::filesystem::path& deck_template, const std::filesystem::path& netlist)
{
    const spice::ArcBench bench(session, path_setup(kit, point, thresholds, step_seconds, netlist), deck_template);
    return spice::reference_key(reference_key_parts(session, kit, bench, net_row(point.net), thresholds, step_seconds));
}

NetValue run_path_point(spice::Session& session, const std::string& kit, const PathPoint& point,
                        const spice::Thresholds& thresholds, const std::filesystem::path& study_file,
                        const spice::ReferenceCache* cache, double step_ps,
                        const std::filesystem::path& deck_template, const std::filesystem::path& netlist)
{
    const double step =
        step_ps > 0 ? step_ps * 1e-12 : spice::study_step_seconds(study_file, point.net.cell, point.net.corner);
    spice::ArcBench bench(session, path_setup(kit, point, thresholds, step, netlist), deck_template);
    const Measured measured = measured_point(session, kit, bench, net_row(point.net), thresholds, step, cache);
    return {step * 1e12, measured.delay_ns, measured.transition_ns, measured.cached};
}

std::vector<ReferenceValue> run_reference_points(spice::Session& session, const std::string& kit,
                                                 const std::vector<ReferenceRow>& rows,
                                                 const spice::Thresholds& thresholds,
                                                 const std::filesystem::path& study_file,
                                                 const std::filesystem::path& deck_template, double step_ps,
                                                 const spice::ReferenceCache* cache, int* hits,
                                                 const std::filesystem::path& netlist)
{
    if (hits != nullptr)
        *hits = 0;
    // rows of one arc and corner share a load of their deck, and keep their order in the result
    using Key = std::tuple<std::string, std::string, std::string, int, std::string, std::string>;
    std::map<Key, std::vector<std::size_t>> groups;
    std::vector<Key> order;
    for (std::size_t index = 0; index < rows.size(); ++index) {
        const auto& row = rows[index];
        const Key key{row.cell, row.arc.related_pin, row.arc.output, static_cast<int>(row.arc.output_edge), row.corner,
                      row.arc.side};
        if (groups.count(key) == 0)
            order.push_back(key);
        groups[key].push_back(index);
    }

    std::vector<ReferenceValue> values(rows.size());
    for (const auto& key : order) {
        const auto& members = groups[key];
        const ReferenceRow& first = rows[members.front()];
        const double step = step_ps > 0 ? step_ps * 1e-12 : spice::study_step_seconds(study_file, first.cell, first.corner);
        spice::ArcBench bench(session, {kit, first.cell, first.arc, first.corner, thresholds, step, {}, netlist},
                              deck_template);
        for (const auto index : members) {
            const ReferenceRow& row = rows[index];
            const Measured measured = measured_point(session, kit, bench, row, thresholds, step, cache);
            values[index] = {row, step * 1e12, measured.delay_ns, measured.transition_ns};
            if (measured.cached && hits != nullptr)
                ++*hits;
        }
    }
    return values;
}

std::string reference_points_csv(const std::vector<ReferenceValue>& values, const std::string& command_line)
{
    const bool sided = std::any_of(values.begin(), values.end(),
                                   [](const ReferenceValue& value) { return !value.row.arc.side.empty(); });
    std::ostringstream text;
    text << "# generated by: " << command_line << "\n"
         << (sided ? side_points_header : points_header) << value_fields << "\n";
    for (const auto& value : values) {
        const auto& row = value.row;
        text << row.cell << "," << row.arc.related_pin << "," << row.arc.output << ","
             << spice::edge_name(row.arc.output_edge) << "," << row.corner << "," << figure(row.point.slew_ns) << ","
             << figure(row.point.load_pf) << (sided ? "," + row.arc.side : "") << "," << figure(value.step_ps) << ","
             << figure(value.delay_ns) << "," << figure(value.transition_ns) << "\n";
    }
    return text.str();
}

std::vector<ReferenceValue> read_reference_values(const std::filesystem::path& file)
{
    std::vector<ReferenceValue> values;
    const bool sided = header_of(file) == side_points_header + value_fields;
    const std::size_t first_value = sided ? 8 : 7;
    geometry::read_csv_rows<std::runtime_error>(
        file, (sided ? side_points_header : points_header) + value_fields, "", "the reference values",
        [&](const std::vector<std::string>& fields, const std::string& where) {
            if (fields.size() != first_value + 3)
                throw std::runtime_error(where + ": expected " + std::to_string(first_value + 3) + " fields, found "
                                         + std::to_string(fields.size()));
            try {
                ReferenceValue value;
                value.row.cell = fields[0];
                value.row.arc = {fields[1], fields[2], spice::parse_edge(fields[3])};
                value.row.corner = fields[4];
                value.row.point = {positive(fields[5], "the slew"), positive(fields[6], "the load")};
                if (sided)
                    value.row.arc.side = fields[7];
                value.step_ps = positive(fields[first_value], "the step");
                value.delay_ns = positive(fields[first_value + 1], "the delay");
                value.transition_ns = positive(fields[first_value + 2], "the transition");
                values.push_back(value);
            } catch (const std::exception& error) {
                throw std::runtime_error(where + ": cannot read the row (" + error.what() + ")");
            }
        });
    return values;
}

std::vector<spice::StudyCase> study_cases()
{
    // index_1 and index_2 of the Q timing groups of both cells start at 0.0186 ns and 0.001 pF
    // in the kit's Liberty at both corners
    const spice::Point smallest{0.0186, 0.001};
    std::vector<spice::StudyCase> cases;
    for (const std::string corner : {"typ_1p20V_25C", "slow_1p08V_125C"}) {
        cases.push_back({"sg13g2_dfrbp_1", "CLK", "Q", corner, smallest});
        cases.push_back({"sg13g2_dlhq_1", "GATE", "Q", corner, smallest});
    }
    return cases;
}

spice::Point largest_point() { return {2.5074, 0.3}; }

spice::StudyOptions study_options()
{
    // the first step is as long as the fastest output edge in the tables of the sample (15.9 ps
    // from 20% to 80%), so the halving starts where no edge is resolved yet, and eight halvings
    // end at 0.0625 ps
    return {16e-12, 0.1, 8};
}

}
