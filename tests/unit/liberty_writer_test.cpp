#include "liberty/library.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <charconv>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string>
#include <unistd.h>

namespace liberty = bnc::liberty;

namespace {

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

// a table whose rows and columns each add their own step, so that every entry differs
liberty::GridTable grid(std::vector<double> slews, std::vector<double> loads, double base, double slew_step,
                        double load_step)
{
    liberty::GridTable table;
    table.values.resize(slews.size());
    for (std::size_t r = 0; r < slews.size(); ++r)
        for (std::size_t c = 0; c < loads.size(); ++c)
            table.values[r].push_back(base + slew_step * static_cast<double>(r) + load_step * static_cast<double>(c * c + c));
    table.slews_ns = std::move(slews);
    table.loads_pf = std::move(loads);
    return table;
}

liberty::Unit unit(const std::string& text, double si)
{
    return liberty::Unit{text, si, 0};
}

liberty::PinView input(const std::string& name, double capacitance, double rise, double fall)
{
    liberty::PinView pin;
    pin.name = name;
    pin.direction = "input";
    pin.capacitance_pf = capacitance;
    pin.rise_capacitance_pf = rise;
    pin.fall_capacitance_pf = fall;
    return pin;
}

// a flip-flop with a clear: Q has a rising_edge and a clear arc, QN a rising_edge arc of 3x2 tables
liberty::LibraryView sample_view()
{
    liberty::LibraryView view;
    view.name = "writer_sample";
    view.comments = {"blocknetcap liberty --cells dfr_1", "tables of the writer's unit test"};
    view.units.time = unit("1ns", 1e-9);
    view.units.capacitance = unit("1,pf", 1e-12);
    view.units.voltage = unit("1V", 1);
    view.units.current = unit("1uA", 1e-6);
    view.thresholds.input_rise = 50;
    view.thresholds.input_fall = 45;
    view.thresholds.output_rise = 55;
    view.thresholds.output_fall = 40;
    view.thresholds.slew_lower_rise = 20;
    view.thresholds.slew_lower_fall = 30;
    view.thresholds.slew_upper_rise = 80;
    view.thresholds.slew_upper_fall = 70;
    view.thresholds.slew_derate = 0.5;
    view.nom_process = 1;
    view.nom_voltage = 1.2;
    view.nom_temperature = 25;
    view.operating_conditions = "typ_1p20V_25C";

    liberty::CellView cell;
    cell.name = "dfr_1";
    cell.area_um2 = 13.92 * 3.78;

    liberty::PinView q;
    q.name = "Q";
    q.direction = "output";
    q.function = "IQ";
    q.max_capacitance_pf = 0.31;
    liberty::ArcTables clocked;
    clocked.related_pin = "CLK";
    clocked.timing_type = "rising_edge";
    clocked.timing_sense = "non_unate";
    clocked.cell_rise = grid({0.0186, 0.6408}, {0.001, 0.0648, 0.3}, 0.172332, 0.0411, 0.0537);
    clocked.rise_transition = grid({0.0186, 0.6408}, {0.001, 0.0648, 0.3}, 0.0200763, 0.0013, 0.2211);
    clocked.cell_fall = grid({0.0186, 0.6408}, {0.001, 0.0648, 0.3}, 0.1 + 0.2, 0.0397, 0.0419);
    clocked.fall_transition = grid({0.0186, 0.6408}, {0.001, 0.0648, 0.3}, 0.0152369, 0.0021, 0.1733);
    q.arcs.push_back(clocked);
    liberty::ArcTables clear;
    clear.related_pin = "RESET_B";
    clear.timing_type = "clear";
    clear.timing_sense = "positive_unate";
    clear.when = "!CLK";
    clear.cell_fall = grid({0.02, 0.7}, {0.002, 0.07, 0.31}, 0.123456789012, 0.0512, 0.0388);
    clear.fall_transition = grid({0.02, 0.7}, {0.002, 0.07, 0.31}, 0.0301, 1e-7, 0.1407);
    q.arcs.push_back(clear);

    liberty::PinView qn;
    qn.name = "QN";
    qn.direction = "output";
    qn.function = "IQN";
    qn.max_capacitance_pf = 0.29;
    liberty::ArcTables inverted;
    inverted.related_pin = "CLK";
    inverted.timing_type = "rising_edge";
    inverted.timing_sense = "non_unate";
    inverted.cell_rise = grid({0.0186, 0.174, 2.5074}, {0.001, 0.3}, 0.2137, 0.0614, 0.0911);
    inverted.rise_transition = grid({0.0186, 0.174, 2.5074}, {0.001, 0.3}, 0.0211, 0.0029, 0.2376);
    inverted.cell_fall = grid({0.0186, 0.174, 2.5074}, {0.001, 0.3}, 0.1983, 0.0577, 0.0863);
    inverted.fall_transition = grid({0.0186, 0.174, 2.5074}, {0.001, 0.3}, 0.0164, 0.0034, 0.1812);
    qn.arcs.push_back(inverted);

    auto clock = input("CLK", 0.00279631, 0.00296996, 0.00253584);
    clock.clock = true;
    cell.pins = {q, qn, clock, input("D", 0.00154954, 0.00141663, 0.00168246),
                 input("RESET_B", 0.00191772, 0.00202113, 0.00181431)};

    liberty::StateGroup ff;
    ff.type = "ff";
    ff.variables = {"IQ", "IQN"};
    ff.attributes = {{"clocked_on", "CLK"}, {"next_state", "D"}, {"clear", "!RESET_B"}};
    cell.state_groups.push_back(ff);

    view.cells.push_back(cell);
    return view;
}

liberty::Library written(const liberty::LibraryView& view)
{
    return liberty::read_liberty(liberty::write_liberty(view), "written");
}

std::string write_error(const liberty::LibraryView& view)
{
    try {
        liberty::write_liberty(view);
    } catch (const liberty::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "the view was written without an error";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

double attribute_number(const std::map<std::string, std::string>& attributes, const std::string& name)
{
    const auto& text = attributes.at(name);
    double value = std::numeric_limits<double>::quiet_NaN();
    std::from_chars(text.data(), text.data() + text.size(), value);
    return value;
}

void expect_table(const liberty::Timing& timing, const std::string& type, const liberty::GridTable& expected,
                  const std::string& template_name)
{
    SCOPED_TRACE(type);
    const auto* table = timing.table(type);
    ASSERT_NE(table, nullptr);
    EXPECT_EQ(table->template_name, template_name);
    ASSERT_EQ(table->axes.size(), 2u);
    EXPECT_EQ(table->axes[0].variable, "input_net_transition");
    EXPECT_EQ(table->axes[1].variable, "total_output_net_capacitance");
    EXPECT_EQ(table->axes[0].values, expected.slews_ns);
    EXPECT_EQ(table->axes[1].values, expected.loads_pf);
    std::vector<double> values;
    for (const auto& row : expected.values)
        values.insert(values.end(), row.begin(), row.end());
    EXPECT_EQ(table->values, values);
}

}

TEST(LibertyWriter, HeaderReadsBack)
{
    const auto view = sample_view();
    const auto text = liberty::write_liberty(view);
    EXPECT_EQ(text.rfind("/* blocknetcap liberty --cells dfr_1 */\n/* tables of the writer's unit test */\nlibrary (", 0), 0u);

    const auto library = liberty::read_liberty(text, "written");
    EXPECT_EQ(library.name, "writer_sample");
    EXPECT_EQ(library.units.time->text, "1ns");
    EXPECT_EQ(library.units.capacitance->text, "1,pf");
    EXPECT_EQ(library.units.voltage->text, "1V");
    EXPECT_EQ(library.units.current->text, "1uA");
    EXPECT_FALSE(library.units.resistance);

    const auto limits = library.thresholds();
    EXPECT_EQ(limits.input_rise, 50);
    EXPECT_EQ(limits.input_fall, 45);
    EXPECT_EQ(limits.output_rise, 55);
    EXPECT_EQ(limits.output_fall, 40);
    EXPECT_EQ(limits.slew_lower_rise, 20);
    EXPECT_EQ(limits.slew_lower_fall, 30);
    EXPECT_EQ(limits.slew_upper_rise, 80);
    EXPECT_EQ(limits.slew_upper_fall, 70);
    EXPECT_EQ(limits.slew_derate, 0.5);
    EXPECT_EQ(library.nom_process, 1);
    EXPECT_EQ(library.nom_voltage, 1.2);
    EXPECT_EQ(library.nom_temperature, 25);

    const auto root = liberty::parse_liberty(text, "written");
    EXPECT_EQ(root.attribute("delay_model")->text(), "table_lookup");
    EXPECT_EQ(root.attribute("default_operating_conditions")->text(), "typ_1p20V_25C");
    const auto conditions = root.groups_of("operating_conditions");
    ASSERT_EQ(conditions.size(), 1u);
    EXPECT_EQ(conditions.front()->name(), "typ_1p20V_25C");
    EXPECT_EQ(conditions.front()->attribute("process")->text(), "1");
    EXPECT_EQ(conditions.front()->attribute("temperature")->text(), "25");
    EXPECT_EQ(conditions.front()->attribute("voltage")->text(), "1.2");
}

TEST(LibertyWriter, TemplatePerShapeFromItsFirstTable)
{
    const auto view = sample_view();
    const auto library = written(view);
    ASSERT_EQ(library.templates.size(), 2u);

    // Q's clear tables have the shape of its clock tables but their own axes, which the template does not take
    const auto& wide = library.templates.at("delay_template_2x3");
    EXPECT_EQ(wide.variables, (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));
    const auto& clock_rise = *view.cells[0].pins[0].arcs[0].cell_rise;
    EXPECT_EQ(*wide.indices.at(0), clock_rise.slews_ns);
    EXPECT_EQ(*wide.indices.at(1), clock_rise.loads_pf);

    const auto& tall = library.templates.at("delay_template_3x2");
    const auto& inverted_rise = *view.cells[0].pins[1].arcs[0].cell_rise;
    EXPECT_EQ(*tall.indices.at(0), inverted_rise.slews_ns);
    EXPECT_EQ(*tall.indices.at(1), inverted_rise.loads_pf);
}

TEST(LibertyWriter, CellPinsAndStateGroupReadBack)
{
    const auto view = sample_view();
    const auto library = written(view);
    ASSERT_EQ(library.cells.size(), 1u);
    const auto& cell = library.cells.front();
    EXPECT_EQ(cell.name, "dfr_1");
    EXPECT_EQ(attribute_number(cell.attributes, "area"), 13.92 * 3.78);

    std::vector<std::string> names;
    for (const auto& pin : cell.pins)
        names.push_back(pin.name);
    EXPECT_EQ(names, (std::vector<std::string>{"Q", "QN", "CLK", "D", "RESET_B"}));

    const auto& q = *cell.pin("Q");
    EXPECT_EQ(q.direction, "output");
    EXPECT_EQ(q.function, "IQ");
    EXPECT_EQ(attribute_number(q.attributes, "max_capacitance"), 0.31);
    EXPECT_FALSE(q.capacitance);
    EXPECT_EQ(q.attributes.count("clock"), 0u);
    EXPECT_EQ(cell.pin("QN")->function, "IQN");
    EXPECT_EQ(attribute_number(cell.pin("QN")->attributes, "max_capacitance"), 0.29);

    const auto& clock = *cell.pin("CLK");
    EXPECT_EQ(clock.direction, "input");
    EXPECT_EQ(clock.attributes.at("clock"), "true");
    EXPECT_EQ(clock.capacitance, 0.00279631);
    EXPECT_EQ(attribute_number(clock.attributes, "rise_capacitance"), 0.00296996);
    EXPECT_EQ(attribute_number(clock.attributes, "fall_capacitance"), 0.00253584);
    EXPECT_EQ(cell.pin("D")->attributes.count("clock"), 0u);
    EXPECT_EQ(cell.pin("D")->capacitance, 0.00154954);
    EXPECT_EQ(attribute_number(cell.pin("D")->attributes, "rise_capacitance"), 0.00141663);
    EXPECT_EQ(attribute_number(cell.pin("D")->attributes, "fall_capacitance"), 0.00168246);
    EXPECT_EQ(cell.pin("RESET_B")->capacitance, 0.00191772);

    ASSERT_EQ(cell.state_groups.size(), 1u);
    const auto& ff = cell.state_groups.front();
    EXPECT_EQ(ff.type, "ff");
    EXPECT_EQ(ff.variables, (std::vector<std::string>{"IQ", "IQN"}));
    EXPECT_EQ(ff.attributes, view.cells[0].state_groups[0].attributes);
}

TEST(LibertyWriter, ArcsAndEveryTableNumberReadBack)
{
    const auto view = sample_view();
    const auto library = written(view);
    const auto& cell = library.cells.front();

    const auto& q = *cell.pin("Q");
    ASSERT_EQ(q.timings.size(), 2u);
    const auto& clocked = q.timings[0];
    EXPECT_EQ(clocked.related_pin, "CLK");
    EXPECT_EQ(clocked.timing_type, "rising_edge");
    EXPECT_EQ(clocked.timing_sense, "non_unate");
    EXPECT_EQ(clocked.when, "");
    EXPECT_EQ(clocked.attributes.count("when"), 0u);
    const auto& clocked_arc = view.cells[0].pins[0].arcs[0];
    expect_table(clocked, "cell_rise", *clocked_arc.cell_rise, "delay_template_2x3");
    expect_table(clocked, "rise_transition", *clocked_arc.rise_transition, "delay_template_2x3");
    expect_table(clocked, "cell_fall", *clocked_arc.cell_fall, "delay_template_2x3");
    expect_table(clocked, "fall_transition", *clocked_arc.fall_transition, "delay_template_2x3");

    const auto& clear = q.timings[1];
    EXPECT_EQ(clear.related_pin, "RESET_B");
    EXPECT_EQ(clear.timing_type, "clear");
    EXPECT_EQ(clear.timing_sense, "positive_unate");
    EXPECT_EQ(clear.when, "!CLK");
    EXPECT_EQ(clear.tables.size(), 2u);
    expect_table(clear, "cell_fall", *view.cells[0].pins[0].arcs[1].cell_fall, "delay_template_2x3");
    expect_table(clear, "fall_transition", *view.cells[0].pins[0].arcs[1].fall_transition, "delay_template_2x3");

    const auto& inverted = cell.pin("QN")->timings.at(0);
    const auto& inverted_arc = view.cells[0].pins[1].arcs[0];
    EXPECT_EQ(inverted.tables.size(), 4u);
    expect_table(inverted, "cell_rise", *inverted_arc.cell_rise, "delay_template_3x2");
    expect_table(inverted, "rise_transition", *inverted_arc.rise_transition, "delay_template_3x2");
    expect_table(inverted, "cell_fall", *inverted_arc.cell_fall, "delay_template_3x2");
    expect_table(inverted, "fall_transition", *inverted_arc.fall_transition, "delay_template_3x2");
}

TEST(LibertyWriter, NumbersTakeSixDigitsOrAsManyAsReadBackNeeds)
{
    auto view = sample_view();
    auto& rise = *view.cells[0].pins[0].arcs[0].cell_rise;
    rise.values[0] = {0.172332, 0.1 + 0.2, 1.0 / 3.0};
    rise.values[1] = {-0.0125, 1e-7, 123456.789};
    const auto text = liberty::write_liberty(view);
    expect_contains(text, "\"0.172332, 0.30000000000000004, 0.3333333333333333\"");
    expect_contains(text, "\"-0.0125, 1e-07, 123456.789\"");
    const auto library = liberty::read_liberty(text, "written");
    expect_table(library.cells[0].pins[0].timings[0], "cell_rise", rise, "delay_template_2x3");
}

TEST(LibertyWriter, WrittenFileReadsBack)
{
    const auto view = sample_view();
    const auto file = std::filesystem::temp_directory_path()
                      / ("blocknetcap_writer_" + std::to_string(::getpid()) + ".lib");
    {
        std::ofstream out(file);
        out << liberty::write_liberty(view);
    }
    const auto library = liberty::read_liberty_file(file);
    std::filesystem::remove(file);
    EXPECT_EQ(library.cells.at(0).pin("Q")->timings.size(), 2u);
}

TEST(LibertyWriter, HeaderOfTheReadLibrary)
{
    const auto kit = liberty::read_liberty_file(case_path("liberty_small.lib"));
    const auto view = liberty::library_header(kit);
    EXPECT_EQ(view.units.time->text, "1ns");
    EXPECT_EQ(view.units.capacitance->text, "1,pf");
    EXPECT_EQ(view.units.resistance->text, "1kohm");
    EXPECT_EQ(view.thresholds.input_fall, 45);
    EXPECT_EQ(view.thresholds.slew_upper_fall, 70);
    EXPECT_EQ(view.thresholds.slew_derate, 0.5);
    EXPECT_EQ(view.nom_voltage, 1.2);
    EXPECT_EQ(view.nom_temperature, 25);
    EXPECT_TRUE(view.cells.empty());

    EXPECT_THROW(liberty::library_header(liberty::read_liberty_file(case_path("liberty_no_thresholds.lib"))),
                 liberty::Error);
}

TEST(LibertyWriter, TableWithAMissingOrExtraRowOrColumn)
{
    auto missing_row = sample_view();
    missing_row.cells[0].pins[0].arcs[0].cell_fall->values.pop_back();
    const auto row = write_error(missing_row);
    expect_contains(row, "cell dfr_1, pin Q, arc from CLK (rising_edge), cell_fall");
    expect_contains(row, "has 1 rows of values, but 2 input slews");

    auto missing_column = sample_view();
    missing_column.cells[0].pins[0].arcs[1].fall_transition->values[1].pop_back();
    const auto column = write_error(missing_column);
    expect_contains(column, "cell dfr_1, pin Q, arc from RESET_B (clear) when !CLK, fall_transition");
    expect_contains(column, "row 2 has 2 values, but there are 3 loads");

    auto extra_row = sample_view();
    auto& rows = extra_row.cells[0].pins[1].arcs[0].cell_rise->values;
    rows.push_back(rows.back());
    expect_contains(write_error(extra_row), "pin QN, arc from CLK (rising_edge), cell_rise: has 4 rows of values, but 3");

    auto extra_column = sample_view();
    extra_column.cells[0].pins[1].arcs[0].cell_fall->values[0].push_back(0.5);
    expect_contains(write_error(extra_column), "pin QN, arc from CLK (rising_edge), cell_fall: row 1 has 3 values, but there are 2 loads");
}

TEST(LibertyWriter, NonFiniteValue)
{
    auto value = sample_view();
    value.cells[0].pins[0].arcs[0].rise_transition->values[1][2] = std::numeric_limits<double>::quiet_NaN();
    expect_contains(write_error(value), "pin Q, arc from CLK (rising_edge), rise_transition: the value at row 2, column 3 is not a finite number");

    auto slew = sample_view();
    slew.cells[0].pins[0].arcs[0].cell_rise->slews_ns[1] = std::numeric_limits<double>::infinity();
    expect_contains(write_error(slew), "cell_rise: input slew entry 2 is not a finite number");

    auto capacitance = sample_view();
    capacitance.cells[0].pins[3].capacitance_pf = std::numeric_limits<double>::quiet_NaN();
    expect_contains(write_error(capacitance), "cell dfr_1, pin D: capacitance is not a finite number");
}

TEST(LibertyWriter, ImpossibleValues)
{
    // a negative delay is written, while a transition must be above zero
    auto delay = sample_view();
    delay.cells[0].pins[0].arcs[0].cell_rise->values[0][0] = -0.004;
    EXPECT_EQ(written(delay).cells[0].pins[0].timings[0].table("cell_rise")->values[0], -0.004);

    auto transition = sample_view();
    transition.cells[0].pins[0].arcs[0].fall_transition->values[0][1] = 0;
    expect_contains(write_error(transition), "fall_transition: the value at row 1, column 2 is 0, but must be positive");

    auto load = sample_view();
    load.cells[0].pins[0].arcs[0].cell_rise->loads_pf[0] = -0.001;
    expect_contains(write_error(load), "cell_rise: load entry 1 is -0.001, below zero");

    auto area = sample_view();
    area.cells[0].area_um2 = 0;
    expect_contains(write_error(area), "cell dfr_1: area is 0, but must be positive");
}

TEST(LibertyWriter, AxesNotStrictlyIncreasing)
{
    auto equal = sample_view();
    equal.cells[0].pins[0].arcs[0].cell_rise->loads_pf[2] = 0.0648;
    expect_contains(write_error(equal), "cell_rise: load axis is not strictly increasing at entry 3");

    auto falling = sample_view();
    auto& slews = falling.cells[0].pins[1].arcs[0].cell_fall->slews_ns;
    std::swap(slews[0], slews[1]);
    expect_contains(write_error(falling), "pin QN, arc from CLK (rising_edge), cell_fall: input slew axis is not strictly increasing at entry 2");
}

TEST(LibertyWriter, CellWithoutACharacterisedArc)
{
    auto none = sample_view();
    for (auto& pin : none.cells[0].pins)
        pin.arcs.clear();
    expect_contains(write_error(none), "cell dfr_1, pin Q: the output has no characterised arc");

    auto one_output = sample_view();
    one_output.cells[0].pins[1].arcs.clear();
    expect_contains(write_error(one_output), "cell dfr_1, pin QN: the output has no characterised arc");

    auto empty_arc = sample_view();
    auto& arc = empty_arc.cells[0].pins[1].arcs[0];
    arc.cell_rise.reset();
    arc.rise_transition.reset();
    arc.cell_fall.reset();
    arc.fall_transition.reset();
    expect_contains(write_error(empty_arc), "pin QN, arc from CLK (rising_edge): holds no table");

    auto no_output = sample_view();
    no_output.cells[0].pins.erase(no_output.cells[0].pins.begin(), no_output.cells[0].pins.begin() + 2);
    expect_contains(write_error(no_output), "cell dfr_1: has no output");
}

TEST(LibertyWriter, DelayAndTransitionComeInPairs)
{
    auto no_transition = sample_view();
    no_transition.cells[0].pins[1].arcs[0].rise_transition.reset();
    expect_contains(write_error(no_transition),
                    "pin QN, arc from CLK (rising_edge): gives one of cell_rise and rise_transition without the other");

    auto no_delay = sample_view();
    no_delay.cells[0].pins[0].arcs[1].cell_fall.reset();
    expect_contains(write_error(no_delay),
                    "pin Q, arc from RESET_B (clear) when !CLK: gives one of cell_fall and fall_transition without the other");
}

TEST(LibertyWriter, MissingCapacitance)
{
    auto input = sample_view();
    input.cells[0].pins[4].capacitance_pf.reset();
    expect_contains(write_error(input), "cell dfr_1, pin RESET_B: the input has no capacitance");

    auto output = sample_view();
    output.cells[0].pins[1].max_capacitance_pf.reset();
    expect_contains(write_error(output), "cell dfr_1, pin QN: the output has no max_capacitance");
}

TEST(LibertyWriter, RelatedPinMustBeAnInput)
{
    auto unknown = sample_view();
    unknown.cells[0].pins[0].arcs[1].related_pin = "SET_B";
    expect_contains(write_error(unknown), "the related pin 'SET_B' is not an input of the cell");

    auto output = sample_view();
    output.cells[0].pins[0].arcs[1].related_pin = "QN";
    expect_contains(write_error(output), "the related pin 'QN' is not an input of the cell");
}

TEST(LibertyWriter, PinsOfTheWrongKindOrGivenTwice)
{
    auto input_arc = sample_view();
    input_arc.cells[0].pins[3].arcs.push_back(input_arc.cells[0].pins[0].arcs[0]);
    expect_contains(write_error(input_arc), "cell dfr_1, pin D: an input takes no function, max_capacitance or delay arc");

    auto output_capacitance = sample_view();
    output_capacitance.cells[0].pins[0].capacitance_pf = 0.002;
    expect_contains(write_error(output_capacitance), "cell dfr_1, pin Q: an output takes no clock flag");

    auto inout = sample_view();
    inout.cells[0].pins[3].direction = "inout";
    expect_contains(write_error(inout), "pin D: direction 'inout' is neither input nor output");

    auto pin_twice = sample_view();
    pin_twice.cells[0].pins[4].name = "D";
    expect_contains(write_error(pin_twice), "cell dfr_1, pin D: is given twice");

    auto cell_twice = sample_view();
    cell_twice.cells.push_back(cell_twice.cells[0]);
    expect_contains(write_error(cell_twice), "cell dfr_1: is given twice");

    auto timing_type = sample_view();
    timing_type.cells[0].pins[0].arcs[0].timing_type = "setup_rising";
    expect_contains(write_error(timing_type), "timing_type 'setup_rising' is not one of a delay arc");

    auto ff = sample_view();
    ff.cells[0].state_groups[0].attributes.erase("next_state");
    expect_contains(write_error(ff), "cell dfr_1, ff group: an ff group needs clocked_on and next_state");
}

TEST(LibertyWriter, HeaderErrors)
{
    auto empty = sample_view();
    empty.cells.clear();
    expect_contains(write_error(empty), "library writer_sample: has no cell");

    auto no_voltage = sample_view();
    no_voltage.units.voltage.reset();
    expect_contains(write_error(no_voltage), "has no voltage_unit");

    auto picoseconds = sample_view();
    picoseconds.units.time = unit("1ps", 1e-12);
    expect_contains(write_error(picoseconds), "time_unit is 1ps, but the tables and capacitances are in ns");

    auto femtofarads = sample_view();
    femtofarads.units.capacitance = unit("1,ff", 1e-15);
    expect_contains(write_error(femtofarads), "capacitive_load_unit is 1,ff, but the tables and capacitances are in pF");

    auto slew = sample_view();
    slew.thresholds.slew_upper_rise = 20;
    expect_contains(write_error(slew), "a lower slew threshold is not below its upper one");

    auto comment = sample_view();
    comment.comments.push_back("closes */ early");
    expect_contains(write_error(comment), "holds '*/'");

    auto uncommented = sample_view();
    uncommented.comments.clear();
    expect_contains(write_error(uncommented), "has no comment line");

    auto conditions = sample_view();
    conditions.operating_conditions.clear();
    expect_contains(write_error(conditions), "operating conditions name");
}
