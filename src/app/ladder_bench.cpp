#include "app/ladder_bench.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <limits>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "app/kit_tables.hpp"
#include "app/workers.hpp"
#include "geometry/csv.hpp"
#include "writers/playback.hpp"
#include "writers/subckt.hpp"

namespace bnc::app {

namespace {

const std::string outcome_header =
    "name,driver,layer,width_um,length_um,spacing_um,r_ohm,c_f,receiver_f,volts,ramp_seconds,source_ohm,"
    "load_past_table,sections,pi_c_near_f,pi_r_ohm,pi_c_far_f,pi_moment_error,closed_delay,closed_slew,"
    "played_delay,played_slew,pi_closed_delay,pi_closed_slew,pi_played_delay,pi_played_slew,closed_seconds,"
    "playback_seconds";

std::string exact(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string shortest(double value)
{
    std::ostringstream text;
    text << std::setprecision(6) << value;
    return text.str();
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

double unit_of(const std::optional<liberty::Unit>& unit, const std::string& what, const liberty::Library& library)
{
    if (!unit)
        throw std::runtime_error(library.source.string() + " gives no " + what + " unit");
    return unit->si;
}

const liberty::Table& table_of(const liberty::Timing& timing, const std::string& type, const std::string& label)
{
    const liberty::Table* table = timing.table(type);
    if (table == nullptr)
        throw std::runtime_error(label + ": the timing group has no " + type + " table");
    return *table;
}

void require_positive(double value, const std::string& what)
{
    if (!std::isfinite(value) || value <= 0)
        throw std::runtime_error(what + " is " + exact(value) + ", not finite and positive");
}

// the ideal ramp at the given times
std::vector<double> ramp_at(const std::vector<double>& times, const rc::LinearDriver& driver)
{
    std::vector<double> values;
    values.reserve(times.size());
    for (const double time : times)
        values.push_back(driver.volts * std::clamp(time / driver.ramp_seconds, 0.0, 1.0));
    return values;
}

double relative_pct(double value, double reference) { return 100.0 * std::abs(value - reference) / reference; }

void fold(WorstNet& worst, double pct, const std::string& where, const std::string& what)
{
    if (!std::isfinite(pct))
        throw std::runtime_error(where + ": the " + what + " is not finite");
    if (worst.where.empty() || pct > worst.pct)
        worst = {pct, where};
}

}

LibertyDriver liberty_driver(const liberty::Library& library, const std::string& cell_name, const std::string& pin_name,
                             double total_f)
{
    const std::string label = cell_name + "/" + pin_name;
    const liberty::Cell* cell = library.cell(cell_name);
    if (cell == nullptr)
        throw std::runtime_error(label + ": the cell is not in " + library.source.string());
    const liberty::Pin* pin = cell->pin(pin_name);
    if (pin == nullptr)
        throw std::runtime_error(label + ": the cell has no pin " + pin_name + " in " + library.source.string());
    const liberty::Timing* arc = nullptr;
    for (const auto& timing : pin->timings)
        if (timing.timing_type == "rising_edge") {
            if (arc != nullptr)
                throw std::runtime_error(label + ": two rising_edge timing groups, at lines " + std::to_string(arc->line)
                                         + " and " + std::to_string(timing.line));
            arc = &timing;
        }
    if (arc == nullptr)
        throw std::runtime_error(label + ": no rising_edge timing group in " + library.source.string());
    require_positive(total_f, label + ": the total load");

    const double time_unit = unit_of(library.units.time, "time", library);
    const double load_unit = unit_of(library.units.capacitance, "capacitance", library);
    const double voltage_unit = unit_of(library.units.voltage, "voltage", library);
    if (!library.nom_voltage)
        throw std::runtime_error(library.source.string() + " gives no nom_voltage");
    const double slew = driver_slew_ns * 1e-9 / time_unit;
    const double small = driver_small_load_pf * 1e-12 / load_unit;
    const double large = driver_large_load_pf * 1e-12 / load_unit;
    const double total = total_f / load_unit;

    const liberty::Table& delay = table_of(*arc, "cell_fall", label);
    const liberty::Table& transition = table_of(*arc, "fall_transition", label);
    const double slope = (delay.lookup(slew, large) - delay.lookup(slew, small)) * time_unit
                         / ((large - small) * load_unit);

    LibertyDriver result;
    result.related_pin = arc->related_pin;
    result.driver.volts = *library.nom_voltage * voltage_unit;
    result.driver.source_ohm = slope / std::log(2.0);
    result.driver.ramp_seconds =
        spice::ramp_length(transition.lookup(slew, total) * time_unit, spice::Edge::fall, header_thresholds(library));
    for (const auto& axis : transition.axes)
        if (axis.variable == "total_output_net_capacitance" && !axis.values.empty())
            result.load_past_table = total > axis.values.back();
    require_positive(result.driver.volts, label + ": the nominal voltage");
    require_positive(result.driver.source_ohm, label + ": the source resistance");
    require_positive(result.driver.ramp_seconds, label + ": the ramp");
    return result;
}

double pin_capacitance_f(const liberty::Library& library, const std::string& cell_name, const std::string& pin_name)
{
    const std::string label = cell_name + "/" + pin_name;
    const liberty::Cell* cell = library.cell(cell_name);
    if (cell == nullptr)
        throw std::runtime_error(label + ": the cell is not in " + library.source.string());
    const liberty::Pin* pin = cell->pin(pin_name);
    if (pin == nullptr)
        throw std::runtime_error(label + ": the cell has no pin " + pin_name + " in " + library.source.string());
    if (!pin->capacitance)
        throw std::runtime_error(label + ": the pin gives no capacitance in " + library.source.string());
    const double farad = *pin->capacitance * unit_of(library.units.capacitance, "capacitance", library);
    require_positive(farad, label + ": the pin capacitance");
    return farad;
}

double moment_error(const rc::Moments& ladder, const rc::Pi& pi)
{
    const double pi_moments[3] = {pi.c_near_f + pi.c_far_f, -pi.r_ohm * pi.c_far_f * pi.c_far_f,
                                  pi.r_ohm * pi.r_ohm * pi.c_far_f * pi.c_far_f * pi.c_far_f};
    const double ladder_moments[3] = {ladder.y1, ladder.y2, ladder.y3};
    double largest = 0;
    for (int k = 0; k < 3; ++k) {
        const double difference = std::abs(pi_moments[k] - ladder_moments[k]);
        const double error = ladder_moments[k] != 0 ? difference / std::abs(ladder_moments[k])
                             : difference == 0     ? 0.0
                                                   : std::numeric_limits<double>::infinity();
        if (!std::isfinite(error))
            throw std::runtime_error("moment y" + std::to_string(k + 1) + " of the pi model is "
                                     + exact(pi_moments[k]) + " against the ladder's " + exact(ladder_moments[k]));
        largest = std::max(largest, error);
    }
    return largest;
}

NetOutcome run_ladder_net(spice::Session& session, const rc::Net& net, const BenchInputs& inputs)
{
    try {
        NetOutcome outcome;
        outcome.name = net.name;
        outcome.driver = net.driver_cell + "/" + net.driver_pin;
        outcome.layer = net.wire.layer;
        outcome.width_um = net.wire.width_um;
        outcome.length_um = net.wire.length_um;
        outcome.spacing_um = net.wire.spacing_um.value_or(0.0);

        // wire at the driver library's temperature, receiver and driver
        if (!inputs.library.nom_temperature)
            throw std::runtime_error(inputs.library.source.string() + " gives no nom_temperature for the wire's resistance");
        const rc::PerLength per_length =
            rc::per_length_at(net.wire, inputs.tables_folder, inputs.kit, *inputs.library.nom_temperature);
        outcome.r_ohm = per_length.r_ohm_per_um * net.wire.length_um;
        outcome.c_f = per_length.c_f_per_um * net.wire.length_um;
        outcome.receiver_f = pin_capacitance_f(inputs.library, net.receiver_cell, net.receiver_pin);
        const LibertyDriver driver =
            liberty_driver(inputs.library, net.driver_cell, net.driver_pin, outcome.c_f + outcome.receiver_f);
        outcome.linear = driver.driver;
        outcome.load_past_table = driver.load_past_table;
        const spice::Thresholds thresholds = header_thresholds(inputs.library);

        // ladder and pi model
        const rc::SectionChoice choice =
            rc::choose_sections(outcome.r_ohm, outcome.c_f, outcome.receiver_f, outcome.linear, thresholds);
        outcome.sections = choice.sections;
        const rc::Ladder ladder{outcome.r_ohm, outcome.c_f, outcome.receiver_f, choice.sections};
        const rc::Moments moments = rc::ladder_moments(ladder);
        outcome.pi = rc::pi_model(moments);
        outcome.pi_moment_error = moment_error(moments, outcome.pi);

        const std::string title = net.name + ": " + net.wire.layer + " " + shortest(net.wire.width_um) + " um by "
                                  + shortest(net.wire.length_um) + " um";
        const writers::Schedule schedule =
            writers::playback_schedule(outcome.r_ohm, outcome.c_f, outcome.receiver_f, outcome.linear);

        // the ladder's wire end, with the closed form at the time points of ngspice
        auto start = std::chrono::steady_clock::now();
        const writers::Waves waves =
            writers::playback_waves(session, writers::ladder_subckt(ladder, "ladder", title + ", ladder"), "ladder",
                                    outcome.receiver_f, outcome.linear, schedule);
        outcome.played = writers::far_timing(waves, outcome.linear, thresholds, net.name + " ladder playback");
        outcome.playback_seconds = seconds_since(start);

        start = std::chrono::steady_clock::now();
        const rc::Response response = rc::ladder_response(ladder, outcome.linear, waves.time);
        outcome.closed = rc::wire_end_timing(response, outcome.linear, thresholds);
        outcome.closed_seconds = seconds_since(start);

        // the pi model holds the receiver, so its driving point is compared
        const writers::Waves pi_waves =
            writers::playback_waves(session, writers::pi_subckt(outcome.pi, "pi", title + ", pi model"), "pi", 0.0,
                                    outcome.linear, schedule);
        outcome.pi_played = writers::near_timing(pi_waves, outcome.linear, thresholds, net.name + " pi playback");
        const rc::Response pi_response = rc::pi_response(outcome.pi, 0.0, outcome.linear, pi_waves.time);
        const writers::Waves pi_closed{pi_response.time, ramp_at(pi_response.time, outcome.linear), pi_response.near,
                                       pi_response.far};
        outcome.pi_closed = writers::near_timing(pi_closed, outcome.linear, thresholds, net.name + " pi closed form");
        return outcome;
    } catch (const std::exception& error) {
        throw std::runtime_error("net " + net.name + ": " + error.what());
    }
}

std::string outcomes_csv(const std::vector<NetOutcome>& outcomes)
{
    std::string text = outcome_header + "\n";
    for (const auto& one : outcomes) {
        const std::vector<double> numbers{
            one.width_um,           one.length_um,        one.spacing_um,          one.r_ohm,
            one.c_f,                one.receiver_f,       one.linear.volts,        one.linear.ramp_seconds,
            one.linear.source_ohm,  one.load_past_table ? 1.0 : 0.0,               static_cast<double>(one.sections),
            one.pi.c_near_f,        one.pi.r_ohm,         one.pi.c_far_f,          one.pi_moment_error,
            one.closed.delay,       one.closed.slew,      one.played.delay,        one.played.slew,
            one.pi_closed.delay,    one.pi_closed.slew,   one.pi_played.delay,     one.pi_played.slew,
            one.closed_seconds,     one.playback_seconds};
        text += one.name + "," + one.driver + "," + one.layer;
        for (const double number : numbers)
            text += "," + exact(number);
        text += "\n";
    }
    return text;
}

std::vector<NetOutcome> read_outcomes_csv(const std::filesystem::path& file)
{
    std::vector<NetOutcome> outcomes;
    const auto fields_in_header = geometry::csv_fields(outcome_header).size();
    geometry::read_csv_rows<std::runtime_error>(
        file, outcome_header, "", "the net outcomes", [&](const std::vector<std::string>& fields, const std::string& where) {
            if (fields.size() != fields_in_header)
                throw std::runtime_error(where + ": expected " + std::to_string(fields_in_header) + " fields, found "
                                         + std::to_string(fields.size()));
            std::vector<double> numbers;
            for (std::size_t index = 3; index < fields.size(); ++index) {
                std::size_t used = 0;
                double value = 0;
                try {
                    value = std::stod(fields[index], &used);
                } catch (const std::exception&) {
                    used = 0;
                }
                if (used == 0 || used != fields[index].size() || !std::isfinite(value))
                    throw std::runtime_error(where + ": field " + std::to_string(index + 1) + " '" + fields[index]
                                             + "' is not a finite number");
                numbers.push_back(value);
            }
            NetOutcome one;
            one.name = fields[0];
            one.driver = fields[1];
            one.layer = fields[2];
            std::size_t at = 0;
            const auto next = [&] { return numbers[at++]; };
            one.width_um = next();
            one.length_um = next();
            one.spacing_um = next();
            one.r_ohm = next();
            one.c_f = next();
            one.receiver_f = next();
            one.linear.volts = next();
            one.linear.ramp_seconds = next();
            one.linear.source_ohm = next();
            one.load_past_table = next() != 0;
            one.sections = static_cast<int>(next());
            one.pi.c_near_f = next();
            one.pi.r_ohm = next();
            one.pi.c_far_f = next();
            one.pi_moment_error = next();
            one.closed.delay = next();
            one.closed.slew = next();
            one.played.delay = next();
            one.played.slew = next();
            one.pi_closed.delay = next();
            one.pi_closed.slew = next();
            one.pi_played.delay = next();
            one.pi_played.slew = next();
            one.closed_seconds = next();
            one.playback_seconds = next();
            outcomes.push_back(one);
        });
    return outcomes;
}

LadderSummary summarise_ladder(const std::vector<NetOutcome>& outcomes)
{
    if (outcomes.empty())
        throw std::runtime_error("no net outcome to summarise");
    LadderSummary summary;
    for (const auto& one : outcomes) {
        for (const double played : {one.played.delay, one.played.slew, one.pi_played.delay, one.pi_played.slew})
            if (!std::isfinite(played) || played <= 0)
                throw std::runtime_error(one.name + ": a played delay or slew of " + exact(played) + " s");
        fold(summary.delay, relative_pct(one.closed.delay, one.played.delay), one.name, "wire-end delay error");
        fold(summary.slew, relative_pct(one.closed.slew, one.played.slew), one.name, "wire-end slew error");
        fold(summary.pi_delay, relative_pct(one.pi_closed.delay, one.pi_played.delay), one.name, "pi delay error");
        fold(summary.pi_slew, relative_pct(one.pi_closed.slew, one.pi_played.slew), one.name, "pi slew error");
        fold(summary.pi_moments, 100.0 * one.pi_moment_error, one.name, "pi moment error");
        if (!std::isfinite(one.closed_seconds) || !std::isfinite(one.playback_seconds))
            throw std::runtime_error(one.name + ": a run time is not finite");
        summary.closed_seconds += one.closed_seconds;
        summary.playback_seconds += one.playback_seconds;
    }
    return summary;
}

std::vector<NetOutcome> run_ladder_workers(const std::filesystem::path& program, const std::vector<rc::Net>& nets,
                                           const std::vector<std::string>& worker_arguments, int jobs,
                                           const std::filesystem::path& work_folder, std::vector<std::string>& failures)
{
    if (jobs < 1)
        throw std::runtime_error("the worker count must be at least 1");
    if (nets.empty())
        throw std::runtime_error("no net to run");
    std::filesystem::create_directories(work_folder);

    // nets dealt out in turn, so that long and short wires spread over the workers
    const auto shares = deal_out(nets.size(), jobs);
    const int workers = static_cast<int>(shares.size());
    std::vector<std::string> commands(static_cast<std::size_t>(workers));
    for (int worker = 0; worker < workers; ++worker) {
        const auto folder = work_folder / ("worker" + std::to_string(worker));
        std::filesystem::remove_all(folder);
        std::filesystem::create_directories(folder);
        std::string names;
        for (const auto index : shares[static_cast<std::size_t>(worker)])
            names += (names.empty() ? "" : ",") + nets[index].name;
        std::string command = shell_quoted(program.string()) + " ladder";
        for (const auto& argument : worker_arguments)
            command += " " + shell_quoted(argument);
        command += " --only " + shell_quoted(names) + " --values " + shell_quoted((folder / "values.csv").string())
                   + " --run-folder " + shell_quoted((folder / "run").string()) + " > "
                   + shell_quoted((folder / "worker.txt").string()) + " 2>&1";
        commands[static_cast<std::size_t>(worker)] = command;
    }

    const auto statuses = run_at_once(commands);

    std::vector<NetOutcome> found;
    for (int worker = 0; worker < workers; ++worker) {
        const auto folder = work_folder / ("worker" + std::to_string(worker));
        const auto& share = shares[static_cast<std::size_t>(worker)];
        if (statuses[static_cast<std::size_t>(worker)] != 0) {
            std::ifstream log(folder / "worker.txt");
            std::stringstream text;
            text << log.rdbuf();
            failures.push_back("worker " + std::to_string(worker) + " (status "
                               + std::to_string(statuses[static_cast<std::size_t>(worker)]) + "): " + text.str());
        }
        if (!std::filesystem::exists(folder / "values.csv"))
            continue;
        auto values = read_outcomes_csv(folder / "values.csv");
        for (auto& value : values) {
            const bool asked = std::any_of(share.begin(), share.end(),
                                           [&](std::size_t index) { return nets[index].name == value.name; });
            if (!asked)
                throw std::runtime_error("worker " + std::to_string(worker) + " gave net " + value.name
                                         + ", which it was not given");
            found.push_back(std::move(value));
        }
        if (statuses[static_cast<std::size_t>(worker)] == 0 && values.size() != share.size())
            throw std::runtime_error("worker " + std::to_string(worker) + " gave " + std::to_string(values.size())
                                     + " nets for " + std::to_string(share.size()));
    }

    std::vector<NetOutcome> ordered;
    for (const auto& net : nets)
        for (auto& one : found)
            if (one.name == net.name)
                ordered.push_back(one);
    return ordered;
}

std::string ladder_report(const std::vector<NetOutcome>& outcomes, const LadderSummary& summary,
                          const std::string& command_line)
{
    std::ostringstream out;
    out << "# Ladder and pi model playback against the closed form (`" << command_line << "`)\n\n";
    out << "Each net is a ladder of N equal pi sections, with N chosen on the closed-form response, and its pi model "
           "of three matched admittance moments. Both are written as SPICE subcircuits and played back in libngspice "
           "behind the driver's linear model, a saturated ramp through the source resistance read from the Liberty "
           "sample. The closed-form response is evaluated at the time points of the ngspice run. The ladder is "
           "measured at the wire end and the pi model, which holds the receiver pin, at the driving point. An error "
           "is |closed form - ngspice| / ngspice.\n\n";

    out << "| figure | worst % | net |\n|---|---|---|\n";
    for (const auto& [name, worst] :
         {std::pair{"ladder wire-end delay", summary.delay}, std::pair{"ladder wire-end slew", summary.slew},
          std::pair{"pi driving-point delay", summary.pi_delay}, std::pair{"pi driving-point slew", summary.pi_slew},
          std::pair{"pi moments against the ladder's", summary.pi_moments}})
        out << "| " << name << " | " << shortest(worst.pct) << " | " << worst.where << " |\n";
    out << "\nThe closed form took " << fixed(summary.closed_seconds, 3) << " s and the ladder playback "
        << fixed(summary.playback_seconds, 3) << " s over all nets.\n\n";

    bool past_table = false;
    out << "| net | driver | layer | width um | length um | spacing um | R ohm | C fF | receiver fF | source ohm | "
           "ramp ps | N | closed delay ps | ngspice delay ps | delay error % | closed slew ps | ngspice slew ps | "
           "slew error % | pi delay error % | pi slew error % | closed s | playback s |\n"
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& one : outcomes) {
        past_table = past_table || one.load_past_table;
        out << "| " << one.name << (one.load_past_table ? " (a)" : "") << " | " << one.driver << " | " << one.layer
            << " | " << shortest(one.width_um) << " | " << shortest(one.length_um) << " | "
            << (one.spacing_um > 0 ? shortest(one.spacing_um) : std::string("none")) << " | " << fixed(one.r_ohm, 1)
            << " | " << fixed(one.c_f * 1e15, 2) << " | " << fixed(one.receiver_f * 1e15, 3) << " | "
            << fixed(one.linear.source_ohm, 1) << " | " << fixed(one.linear.ramp_seconds * 1e12, 2) << " | "
            << one.sections << " | " << fixed(one.closed.delay * 1e12, 4) << " | " << fixed(one.played.delay * 1e12, 4)
            << " | " << shortest(relative_pct(one.closed.delay, one.played.delay)) << " | "
            << fixed(one.closed.slew * 1e12, 4) << " | " << fixed(one.played.slew * 1e12, 4) << " | "
            << shortest(relative_pct(one.closed.slew, one.played.slew)) << " | "
            << shortest(relative_pct(one.pi_closed.delay, one.pi_played.delay)) << " | "
            << shortest(relative_pct(one.pi_closed.slew, one.pi_played.slew)) << " | "
            << fixed(one.closed_seconds, 4) << " | " << fixed(one.playback_seconds, 4) << " |\n";
    }
    if (past_table)
        out << "\n(a) The total load lies past the last load of the driver's fall_transition table, so the ramp is "
               "extrapolated from the table's last interval.\n";
    return out.str();
}

}
