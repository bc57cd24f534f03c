#include "characterise/characterise.hpp"

#include <functional>
#include <unistd.h>
#include <thread>
#include <sstream>
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include "app/kit_tables.hpp"
#include "kit/lef.hpp"
#include "kit/netlist.hpp"
#include "spice/cache.hpp"
#include "spice/corner.hpp"
#include "spice/pin_capacitance.hpp"
#include "spice/reference.hpp"
#include "spice/timestep.hpp"

namespace bnc::characterise {

namespace {

const std::vector<std::string> delay_arc_types = {"rising_edge", "falling_edge", "clear", "preset", "combinational"};
// side states whose delays or transitions differ by less than this share are one in the choice of states
constexpr double side_tie = 0.001;

const std::vector<std::string> table_types = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

std::string figure(double value, int digits = 4)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

std::string arc_name(const ArcPlan& arc)
{
    return arc.cell + " " + arc.related_pin + " to " + arc.output + " (" + arc.timing_type + ")";
}

// the grid values with the added ones merged in, each once
std::vector<double> merged(std::vector<double> grid, const std::vector<double>& added, const std::string& what)
{
    for (const double value : added) {
        if (!std::isfinite(value) || value <= 0)
            throw std::runtime_error("an added " + what + " must be finite and positive, not " + figure(value));
        grid.push_back(value);
    }
    std::sort(grid.begin(), grid.end());
    std::vector<double> unique;
    for (const double value : grid)
        if (unique.empty() || std::abs(value - unique.back()) > 1e-12 * std::abs(value))
            unique.push_back(value);
    return unique;
}

const liberty::Axis& axis_named(const liberty::Table& table, const std::string& variable, const std::string& label)
{
    for (const auto& axis : table.axes)
        if (axis.variable == variable)
            return axis;
    throw std::runtime_error(label + ": the " + table.type + " table at " + table.where + " has no " + variable + " axis");
}

void check_units(const liberty::Library& library)
{
    const auto& units = library.units;
    if (!units.time || std::abs(units.time->si - 1e-9) > 1e-21)
        throw std::runtime_error(library.source.string() + ": the characteriser writes ns, and the time unit is "
                                 + (units.time ? units.time->text : std::string("missing")));
    if (!units.capacitance || std::abs(units.capacitance->si - 1e-12) > 1e-24)
        throw std::runtime_error(library.source.string() + ": the characteriser writes pF, and the capacitance unit is "
                                 + (units.capacitance ? units.capacitance->text : std::string("missing")));
}

bool is_clock(const liberty::Pin& pin)
{
    const auto found = pin.attributes.find("clock");
    return found != pin.attributes.end() && found->second == "true";
}

}

bool is_delay_arc(const std::string& timing_type)
{
    return std::find(delay_arc_types.begin(), delay_arc_types.end(), timing_type) != delay_arc_types.end();
}

std::vector<ArcPlan> plan_arcs(const liberty::Library& kit_library, const std::string& cell,
                               const std::vector<double>& added_slews_ns, const std::vector<double>& added_loads_pf)
{
    check_units(kit_library);
    const liberty::Cell* found = kit_library.cell(cell);
    if (found == nullptr)
        throw std::runtime_error(kit_library.source.string() + " has no cell " + cell);
    if (!found->sequential())
        throw std::runtime_error(cell + " has no ff or latch group in " + kit_library.source.string());

    std::vector<ArcPlan> arcs;
    for (const auto& pin : found->pins) {
        if (pin.direction != "output")
            continue;
        for (const auto& timing : pin.timings) {
            if (!is_delay_arc(timing.timing_type))
                continue;
            ArcPlan arc{cell, timing.related_pin, pin.name, timing.timing_type, timing.timing_sense, timing.when, {}, {}, {}};
            const std::string label = arc_name(arc);
            if (!timing.when.empty())
                throw std::runtime_error(label + ": the deck fixtures hold no when condition ('" + timing.when + "')");

            // every table of the group on one grid
            std::vector<double> slews;
            std::vector<double> loads;
            bool first = true;
            for (const auto& type : table_types) {
                const liberty::Table* table = timing.table(type);
                if (table == nullptr)
                    continue;
                if (table->axes.size() != 2)
                    throw std::runtime_error(label + ": the " + type + " table at " + table->where + " has "
                                             + std::to_string(table->axes.size()) + " axes, not input slew and load");
                const auto& table_slews = axis_named(*table, "input_net_transition", label).values;
                const auto& table_loads = axis_named(*table, "total_output_net_capacitance", label).values;
                if (first) {
                    slews = table_slews;
                    loads = table_loads;
                    first = false;
                } else if (table_slews != slews || table_loads != loads) {
                    throw std::runtime_error(label + ": the " + type + " table at " + table->where
                                             + " has another grid than the arc's first table");
                }
            }
            if (timing.table("cell_rise") != nullptr)
                arc.edges.push_back(spice::Edge::rise);
            if (timing.table("cell_fall") != nullptr)
                arc.edges.push_back(spice::Edge::fall);
            if (arc.edges.empty())
                throw std::runtime_error(label + ": the timing group at line " + std::to_string(timing.line)
                                         + " has neither cell_rise nor cell_fall");
            arc.slews_ns = merged(slews, added_slews_ns, "slew");
            arc.loads_pf = merged(loads, added_loads_pf, "load");
            arcs.push_back(arc);
        }
    }
    if (arcs.empty())
        throw std::runtime_error(cell + " has no delay arc on its outputs in " + kit_library.source.string());
    return arcs;
}

std::vector<app::ReferenceRow> arc_rows(const ArcPlan& arc, const std::string& corner)
{
    std::vector<app::ReferenceRow> rows;
    for (const auto edge : arc.edges)
        for (const auto& side : spice::side_states(arc.cell, arc.related_pin, arc.output, edge))
            for (const double slew : arc.slews_ns)
                for (const double load : arc.loads_pf)
                    rows.push_back({arc.cell, {arc.related_pin, arc.output, edge, side}, corner, {slew, load}});
    return rows;
}

bool at_grid_corner(const ArcPlan& arc, const spice::Point& point)
{
    const auto at_end = [](const std::vector<double>& axis, double value) {
        return !axis.empty() && (value == axis.front() || value == axis.back());
    };
    return at_end(arc.slews_ns, point.slew_ns) && at_end(arc.loads_pf, point.load_pf);
}

std::map<spice::Edge, std::vector<std::string>> slowest_side_states(const ArcPlan& arc,
                                                                    const std::vector<app::ReferenceValue>& corner_values)
{
    const std::string label = arc_name(arc);
    std::map<spice::Edge, std::vector<std::string>> chosen;
    for (const auto edge : arc.edges) {
        const auto states = spice::side_states(arc.cell, arc.related_pin, arc.output, edge);

        // delay and transition of every state at every grid corner
        std::vector<std::vector<double>> delays;
        std::vector<std::vector<double>> transitions;
        for (const double slew : {arc.slews_ns.front(), arc.slews_ns.back()})
            for (const double load : {arc.loads_pf.front(), arc.loads_pf.back()}) {
                std::vector<double> delay_of(states.size(), -1);
                std::vector<double> transition_of(states.size(), -1);
                std::size_t found = 0;
                for (const auto& value : corner_values) {
                    const auto& row = value.row;
                    if (row.arc.output_edge != edge || row.point.slew_ns != slew || row.point.load_pf != load)
                        continue;
                    const auto state = std::find(states.begin(), states.end(), row.arc.side);
                    if (state == states.end())
                        throw std::runtime_error(label + ": a value in the unknown side state '" + row.arc.side + "'");
                    if (!std::isfinite(value.delay_ns) || value.delay_ns <= 0 || !std::isfinite(value.transition_ns)
                        || value.transition_ns <= 0)
                        throw std::runtime_error(label + ": the " + spice::edge_name(edge) + " at slew " + figure(slew)
                                                 + " ns, load " + figure(load) + " pF in the side state '" + row.arc.side
                                                 + "' has no finite positive delay and transition");
                    const auto index = static_cast<std::size_t>(state - states.begin());
                    delay_of[index] = value.delay_ns;
                    transition_of[index] = value.transition_ns;
                    ++found;
                }
                if (found != states.size() || *std::min_element(delay_of.begin(), delay_of.end()) < 0)
                    throw std::runtime_error(label + ": the " + spice::edge_name(edge) + " at slew " + figure(slew)
                                             + " ns, load " + figure(load) + " pF has " + std::to_string(found)
                                             + " values for " + std::to_string(states.size()) + " side states");
                delays.push_back(delay_of);
                transitions.push_back(transition_of);
            }

        // targets are the largest delay and the largest transition at each corner. A state within 0.1% of a
        // target holds it, because the time-step study resolves no finer
        std::vector<const std::vector<double>*> targets;
        for (std::size_t corner = 0; corner < delays.size(); ++corner) {
            targets.push_back(&delays[corner]);
            targets.push_back(&transitions[corner]);
        }
        const auto covers = [&](std::size_t state, std::size_t target) {
            const auto& of_states = *targets[target];
            return of_states[state] >= *std::max_element(of_states.begin(), of_states.end()) * (1 - side_tie);
        };

        // greedy cover by the targets not yet held, then by total delay
        std::vector<bool> covered(targets.size(), false);
        std::vector<std::string> set;
        while (std::find(covered.begin(), covered.end(), false) != covered.end()) {
            std::size_t best = states.size();
            int best_count = 0;
            double best_total = 0;
            for (std::size_t state = 0; state < states.size(); ++state) {
                int count = 0;
                for (std::size_t target = 0; target < targets.size(); ++target)
                    count += !covered[target] && covers(state, target);
                double total = 0;
                for (const auto& delay_of : delays)
                    total += delay_of[state];
                if (count > best_count || (count == best_count && count > 0 && total > best_total)) {
                    best = state;
                    best_count = count;
                    best_total = total;
                }
            }
            for (std::size_t target = 0; target < targets.size(); ++target)
                covered[target] = covered[target] || covers(best, target);
            set.push_back(states[best]);
        }
        chosen[edge] = set;
    }
    return chosen;
}

liberty::ArcTables reduce_arc(const ArcPlan& arc, const std::vector<app::ReferenceValue>& values)
{
    const std::string label = arc_name(arc);

    // largest delay and, apart from it, largest transition of every edge and grid point
    using Key = std::tuple<int, std::size_t, std::size_t>;
    struct Largest {
        double delay_ns = 0;
        double transition_ns = 0;
    };
    std::map<Key, Largest> largest;
    const auto index_of = [&](const std::vector<double>& axis, double value, const std::string& what) {
        for (std::size_t index = 0; index < axis.size(); ++index)
            if (std::abs(axis[index] - value) <= 1e-9 * std::abs(value))
                return index;
        throw std::runtime_error(label + ": a value at the " + what + " " + figure(value) + ", which is off the grid");
    };
    for (const auto& value : values) {
        const auto& row = value.row;
        if (row.cell != arc.cell || row.arc.related_pin != arc.related_pin || row.arc.output != arc.output)
            throw std::runtime_error(label + ": a value of " + row.cell + " " + row.arc.related_pin + " to "
                                     + row.arc.output + " is among its values");
        if (!std::isfinite(value.delay_ns) || value.delay_ns <= 0 || !std::isfinite(value.transition_ns)
            || value.transition_ns <= 0)
            throw std::runtime_error(label + ": the point at slew " + figure(row.point.slew_ns) + " ns, load "
                                     + figure(row.point.load_pf) + " pF has no finite positive delay and transition");
        const Key key{static_cast<int>(row.arc.output_edge), index_of(arc.slews_ns, row.point.slew_ns, "slew"),
                      index_of(arc.loads_pf, row.point.load_pf, "load")};
        auto& point = largest[key];
        point.delay_ns = std::max(point.delay_ns, value.delay_ns);
        point.transition_ns = std::max(point.transition_ns, value.transition_ns);
    }

    liberty::ArcTables tables{arc.related_pin, arc.timing_type, arc.timing_sense, arc.when, {}, {}, {}, {}};
    for (const auto edge : arc.edges) {
        liberty::GridTable delay{arc.slews_ns, arc.loads_pf, {}};
        liberty::GridTable transition{arc.slews_ns, arc.loads_pf, {}};
        for (std::size_t slew = 0; slew < arc.slews_ns.size(); ++slew) {
            delay.values.emplace_back();
            transition.values.emplace_back();
            for (std::size_t load = 0; load < arc.loads_pf.size(); ++load) {
                const auto found = largest.find({static_cast<int>(edge), slew, load});
                if (found == largest.end())
                    throw std::runtime_error(label + ": no value for the " + spice::edge_name(edge) + " at slew "
                                             + figure(arc.slews_ns[slew]) + " ns, load " + figure(arc.loads_pf[load])
                                             + " pF");
                delay.values.back().push_back(found->second.delay_ns);
                transition.values.back().push_back(found->second.transition_ns);
            }
        }
        if (edge == spice::Edge::rise) {
            tables.cell_rise = delay;
            tables.rise_transition = transition;
        } else {
            tables.cell_fall = delay;
            tables.fall_transition = transition;
        }
    }
    return tables;
}

std::filesystem::path prepare_netlist(const std::string& kit, const std::string& cell,
                                      const std::filesystem::path& folder)
{
    const auto source = kit::stdcell_netlist_path(kit);
    const std::string text = "* " + cell + " from " + source.string() + "\n" + kit::subcircuit_text(source, cell);

    // named by its content, so that every tree that prepares the same text includes the same path, and
    // the deck text in the cache key stays the same
    std::filesystem::create_directories(folder);
    const auto path = folder / (cell + "_" + spice::sha256_hex(text).substr(0, 16) + ".spice");
    if (std::filesystem::exists(path)) {
        std::ifstream in(path, std::ios::binary);
        std::stringstream found;
        found << in.rdbuf();
        if (in && found.str() == text)
            return path;
    }

    // other processes (signoff's fault copies) prepare and read the same file at once, so it is written
    // beside and renamed into place, and a reader never sees it half written
    const auto temporary = folder / (path.filename().string() + ".tmp" + std::to_string(::getpid()) + "_"
                                     + std::to_string(std::hash<std::thread::id>{}(std::this_thread::get_id())));
    {
        std::ofstream out(temporary, std::ios::binary);
        out << text;
        out.close();
        if (!out)
            throw std::runtime_error("cannot write " + temporary.string());
    }
    std::error_code error;
    std::filesystem::rename(temporary, path, error);
    if (error) {
        std::filesystem::remove(temporary);
        throw std::runtime_error("cannot move " + temporary.string() + " to " + path.string() + ": " + error.message());
    }
    return path;
}

Outcome characterise(const Options& options, const std::function<void(const std::string&)>& progress)
{
    using Clock = std::chrono::steady_clock;
    const auto seconds_since = [](Clock::time_point start) {
        return std::chrono::duration<double>(Clock::now() - start).count();
    };

    const auto kit_library = liberty::read_liberty_file(kit::stdcell_liberty_path(options.kit, options.corner));
    check_units(kit_library);
    const auto thresholds = app::header_thresholds(kit_library);
    const spice::Corner& corner = spice::corner(options.corner);

    Outcome outcome;
    auto& library = outcome.library;
    library.name = "blocknetcap_" + options.corner;
    library.comments = {"generated by: " + options.command_line,
                        "characterised with libngspice on the kit's netlist of each cell; every number comes from "
                        "these runs"};
    library.units = kit_library.units;
    library.thresholds = kit_library.thresholds();
    library.nom_process = 1;
    library.nom_voltage = corner.volts;
    library.nom_temperature = corner.celsius;
    library.operating_conditions = options.corner;

    std::filesystem::create_directories(options.work_folder);
    spice::Session session({options.work_folder / "capacitance", options.kit});

    for (const auto& cell : options.cells) {
        const auto cell_start = Clock::now();
        try {
            const liberty::Cell* kit_cell = kit_library.cell(cell);
            const auto plans = plan_arcs(kit_library, cell, options.added_slews_ns, options.added_loads_pf);
            const double step = spice::study_step_seconds(options.study_file, cell, options.corner);
            const auto netlist = prepare_netlist(options.kit, cell, options.cache_folder / "netlists");

            liberty::CellView view;
            view.name = cell;
            // the LEF's sizes are exact to the nanometre, so the product is kept to 1e-6 um^2
            view.area_um2 = std::round(kit::cell_area_um2(options.kit, cell) * 1e6) / 1e6;
            view.state_groups = kit_cell->state_groups;
            for (const auto& pin : kit_cell->pins) {
                liberty::PinView pin_view;
                pin_view.name = pin.name;
                pin_view.direction = pin.direction;
                pin_view.clock = is_clock(pin);
                if (pin.direction == "output")
                    pin_view.function = pin.function;
                view.pins.push_back(pin_view);
            }
            const auto pin_of = [&](const std::string& name) -> liberty::PinView& {
                for (auto& pin : view.pins)
                    if (pin.name == name)
                        return pin;
                throw std::runtime_error(cell + " has no pin " + name);
            };

            // arcs by the workers, one batch each
            for (const auto& plan : plans) {
                const auto start = Clock::now();
                const auto all_rows = arc_rows(plan, options.corner);
                const auto run = [&](const std::vector<app::ReferenceRow>& rows, int& hits) {
                    int taken = 0;
                    auto values = app::run_in_workers(options.program, options.kit, rows, thresholds, options.jobs,
                                                      options.cache_folder, options.work_folder / "workers", &taken,
                                                      netlist);
                    hits += taken;
                    return values;
                };

                // where side pins are free, every state runs at the grid's corners first, and the rest of the
                // grid takes the fewest states that hold the largest delay and the largest transition at all four
                int hits = 0;
                std::vector<app::ReferenceValue> values;
                std::string states_note;
                const bool free_sides = all_rows.size() > plan.edges.size() * plan.slews_ns.size() * plan.loads_pf.size();
                if (free_sides) {
                    std::vector<app::ReferenceRow> corner_rows;
                    for (const auto& row : all_rows)
                        if (at_grid_corner(plan, row.point))
                            corner_rows.push_back(row);
                    values = run(corner_rows, hits);
                    const auto chosen = slowest_side_states(plan, values);
                    std::vector<app::ReferenceRow> rest;
                    for (const auto& row : all_rows) {
                        const auto& set = chosen.at(row.arc.output_edge);
                        if (!at_grid_corner(plan, row.point) && std::find(set.begin(), set.end(), row.arc.side) != set.end())
                            rest.push_back(row);
                    }
                    const auto more = run(rest, hits);
                    values.insert(values.end(), more.begin(), more.end());
                    for (const auto& [edge, set] : chosen) {
                        states_note += ", " + spice::edge_name(edge) + " slowest at";
                        for (std::size_t index = 0; index < set.size(); ++index)
                            states_note += (index == 0 ? " " : " or ") + set[index];
                    }
                } else {
                    values = run(all_rows, hits);
                }

                auto& output = pin_of(plan.output);
                output.arcs.push_back(reduce_arc(plan, values));
                const double largest = *std::max_element(plan.loads_pf.begin(), plan.loads_pf.end());
                output.max_capacitance_pf = std::max(output.max_capacitance_pf.value_or(0), largest);
                progress(arc_name(plan) + " at " + options.corner + ": " + std::to_string(plan.slews_ns.size()) + " x "
                         + std::to_string(plan.loads_pf.size()) + " points" + states_note + ": "
                         + std::to_string(values.size()) + " runs, " + std::to_string(hits) + " from the cache, "
                         + figure(seconds_since(start), 4) + " s");
            }

            // inputs by charge over swing in this process
            for (auto& pin : view.pins) {
                if (pin.direction != "input")
                    continue;
                const auto start = Clock::now();
                const auto measured = spice::measure_pin_capacitance(
                    session,
                    {options.kit, cell, pin.name, options.corner, thresholds, options.capacitance_slew_ns, step, netlist},
                    spice::default_pin_template());
                pin.rise_capacitance_pf = measured.rise_pf;
                pin.fall_capacitance_pf = measured.fall_pf;
                pin.capacitance_pf = measured.mean_pf();
                progress(cell + " " + pin.name + " capacitance at " + options.corner + ": " + figure(measured.mean_pf(), 5)
                         + " pF, " + figure(seconds_since(start), 4) + " s");
            }
            library.cells.push_back(view);
            progress(cell + " at " + options.corner + ": characterised in " + figure(seconds_since(cell_start), 5) + " s");
        } catch (const std::exception& error) {
            outcome.failed.push_back(cell + " at " + options.corner + ": " + error.what());
            progress(cell + " at " + options.corner + " failed: " + error.what());
        }
    }
    return outcome;
}

}
