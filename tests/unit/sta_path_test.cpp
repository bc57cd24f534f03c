#include "app/sta_path.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "kit/netlist.hpp"
#include "rc/net.hpp"

namespace app = bnc::app;
namespace rc = bnc::rc;

namespace {

std::filesystem::path project_path(const std::string& relative)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / relative;
}

std::filesystem::path case_path(const std::string& name)
{
    return project_path("tests/cases/" + name);
}

app::WithheldPoint flop_point(const std::string& name = "point_ladder")
{
    app::WithheldPoint point;
    point.net.name = name;
    point.net.driver_cell = "sg13g2_dfrbp_1";
    point.net.driver_pin = "Q";
    point.net.wire = {"Metal1", 0.16, 100, std::nullopt};
    point.net.receiver_cell = "sg13g2_dfrbp_1";
    point.net.receiver_pin = "D";
    point.corner = "typ_1p20V_25C";
    point.related_pin = "CLK";
    point.input_slew_ns = 0.1;
    return point;
}

app::WithheldPoint latch_point()
{
    app::WithheldPoint point = flop_point();
    point.net.driver_cell = "sg13g2_dlhq_1";
    point.related_pin = "GATE";
    return point;
}

app::StaPathRun kit_run(const std::string& test, const std::string& spef = "sta_path_ladder.spef")
{
    app::StaPathRun run;
    run.liberty = {bnc::kit::stdcell_liberty_path("ihp-sg13g2", "typ_1p20V_25C")};
    run.spef = case_path(spef);
    run.folder = std::filesystem::path(STA_TEST_RUN_FOLDER) / test;
    run.scripts = project_path("sta");
    return run;
}

std::string read_text(const std::filesystem::path& file)
{
    std::ifstream input(file);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

// the text with its line `number` (from 1) replaced, or dropped where `line` is empty
std::string with_line(const std::string& text, int number, const std::string& line)
{
    std::istringstream lines(text);
    std::string current;
    std::string result;
    for (int i = 1; std::getline(lines, current); ++i) {
        if (i != number)
            result += current + "\n";
        else if (!line.empty())
            result += line + "\n";
    }
    return result;
}

std::string line_text(const std::string& text, int number)
{
    std::istringstream lines(text);
    std::string current;
    for (int i = 1; std::getline(lines, current); ++i)
        if (i == number)
            return current;
    return "";
}

int line_of(const std::string& text, const std::string& part, int occurrence = 1)
{
    std::istringstream lines(text);
    std::string current;
    for (int i = 1; std::getline(lines, current); ++i)
        if (current.find(part) != std::string::npos && --occurrence == 0)
            return i;
    return 0;
}

template <typename Call>
std::string error_of(Call call)
{
    try {
        call();
    } catch (const rc::Error& error) {
        return error.what();
    }
    return "";
}

bool holds(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}

// Verilog of the two arcs

TEST(StaPath, VerilogOfFlipFlopPoint)
{
    EXPECT_EQ(app::path_verilog(flop_point("point07")),
              "// path design of point point07, written by blocknetcap\n"
              "module point07 (clk, rst_n, d_in, q_out);\n"
              "  input clk;\n"
              "  input rst_n;\n"
              "  input d_in;\n"
              "  output q_out;\n"
              "\n"
              "  wire point07;\n"
              "\n"
              "  sg13g2_dfrbp_1 launch (.CLK(clk), .D(d_in), .RESET_B(rst_n), .Q(point07), .Q_N());\n"
              "  sg13g2_dfrbp_1 capture (.CLK(clk), .D(point07), .RESET_B(rst_n), .Q(q_out), .Q_N());\n"
              "endmodule\n");
}

TEST(StaPath, VerilogOfLatchPoint)
{
    app::WithheldPoint point = latch_point();
    point.net.name = "point12";
    EXPECT_EQ(app::path_verilog(point),
              "// path design of point point12, written by blocknetcap\n"
              "module point12 (clk, rst_n, d_in, q_out);\n"
              "  input clk;\n"
              "  input rst_n;\n"
              "  input d_in;\n"
              "  output q_out;\n"
              "\n"
              "  wire point12;\n"
              "\n"
              "  sg13g2_dlhq_1 launch (.GATE(clk), .D(d_in), .Q(point12));\n"
              "  sg13g2_dfrbp_1 capture (.CLK(clk), .D(point12), .RESET_B(rst_n), .Q(q_out), .Q_N());\n"
              "endmodule\n");
}

TEST(StaPath, UnknownDriverThrows)
{
    app::WithheldPoint point = flop_point();
    point.net.driver_cell = "sg13g2_inv_1";
    point.net.driver_pin = "Y";
    EXPECT_TRUE(holds(error_of([&] { app::path_verilog(point); }), "sg13g2_inv_1/Y has no arc"));

    point = flop_point();
    point.net.driver_pin = "Q_N";
    EXPECT_TRUE(holds(error_of([&] { app::path_verilog(point); }), "sg13g2_dfrbp_1/Q_N has no arc"));

    EXPECT_THROW(app::run_sta_path(point, kit_run("unknown_driver")), rc::Error);
}

TEST(StaPath, RelatedPinOfOtherArcThrows)
{
    app::WithheldPoint point = flop_point();
    point.related_pin = "GATE";
    EXPECT_TRUE(holds(error_of([&] { app::path_verilog(point); }), "does not fit the driver"));

    point = latch_point();
    point.related_pin = "CLK";
    EXPECT_TRUE(holds(error_of([&] { app::path_verilog(point); }), "does not fit the driver"));
}

TEST(StaPath, OtherReceiverThrows)
{
    app::WithheldPoint point = flop_point();
    point.net.receiver_pin = "RESET_B";
    EXPECT_TRUE(holds(error_of([&] { app::path_verilog(point); }), "is not sg13g2_dfrbp_1/D"));

    point = flop_point();
    point.net.receiver_cell = "sg13g2_dlhq_1";
    EXPECT_TRUE(holds(error_of([&] { app::path_verilog(point); }), "is not sg13g2_dfrbp_1/D"));
}

TEST(StaPath, NameThatVerilogCannotCarryThrows)
{
    for (const std::string name : {"", "7point", "point-7", "point 7", "point\\7"})
        EXPECT_TRUE(holds(error_of([&] { app::path_verilog(flop_point(name)); }), "is not a letter")) << name;
    for (const std::string name : {"clk", "rst_n", "d_in", "q_out", "launch", "capture"})
        EXPECT_TRUE(holds(error_of([&] { app::path_verilog(flop_point(name)); }), "own names")) << name;
    EXPECT_NO_THROW(app::path_verilog(flop_point("p")));
}

// runs on the kit's Liberty

TEST(StaPath, KitLibertyFlipFlopRun)
{
    const app::StaPathRun run = kit_run("kit_flop");
    const app::StaPathTiming timing = app::run_sta_path(flop_point(), run);
    for (const app::EdgeTiming& edge : {timing.rise, timing.fall}) {
        EXPECT_TRUE(std::isfinite(edge.arrival_s));
        EXPECT_TRUE(std::isfinite(edge.slew_s));
        EXPECT_GT(edge.arrival_s, 100e-12);
        EXPECT_LT(edge.arrival_s, 1e-9);
        EXPECT_GT(edge.slew_s, 10e-12);
        EXPECT_LT(edge.slew_s, 1e-9);
    }
    EXPECT_NE(timing.rise.arrival_s, timing.fall.arrival_s);
    std::cout << "arrival rise " << timing.rise.arrival_s << " s, fall " << timing.fall.arrival_s << " s; slew rise "
              << timing.rise.slew_s << " s, fall " << timing.fall.slew_s << " s\n";

    const app::InterconnectDelay delay =
        app::sdf_interconnect(read_text(timing.sdf), "launch/Q", "capture/D", timing.sdf.string());
    EXPECT_GT(delay.rise_s, 0);
    EXPECT_GT(delay.fall_s, 0);
    EXPECT_LT(delay.rise_s, timing.rise.arrival_s);
    EXPECT_LT(delay.fall_s, timing.fall.arrival_s);
    std::cout << "interconnect rise " << delay.rise_s << " s, fall " << delay.fall_s << " s\n";

    EXPECT_NO_THROW(app::read_back_sdf(flop_point(), run, timing.sdf));
}

TEST(StaPath, KitLibertyLatchRun)
{
    const app::StaPathRun run = kit_run("kit_latch", "sta_path_ladder_latch.spef");
    const app::StaPathTiming timing = app::run_sta_path(latch_point(), run);
    for (const app::EdgeTiming& edge : {timing.rise, timing.fall}) {
        EXPECT_GT(edge.arrival_s, 100e-12);
        EXPECT_LT(edge.arrival_s, 1e-9);
        EXPECT_GT(edge.slew_s, 10e-12);
        EXPECT_LT(edge.slew_s, 1e-9);
    }
    const app::InterconnectDelay delay =
        app::sdf_interconnect(read_text(timing.sdf), "launch/Q", "capture/D", timing.sdf.string());
    EXPECT_GT(delay.rise_s, 0);
    EXPECT_GT(delay.fall_s, 0);
    EXPECT_NO_THROW(app::read_back_sdf(latch_point(), run, timing.sdf));
}

// runs on the own Liberty, which has no setup check at capture/D, so the paths are unconstrained

TEST(StaPath, OwnLibertyRuns)
{
    for (const app::WithheldPoint& point : {flop_point(), latch_point()}) {
        app::StaPathRun run = kit_run("own_" + point.net.driver_cell, point.related_pin == "CLK"
                                                                           ? "sta_path_ladder.spef"
                                                                           : "sta_path_ladder_latch.spef");
        run.liberty = {project_path("liberty/blocknetcap_typ_1p20V_25C.lib")};
        const app::StaPathTiming timing = app::run_sta_path(point, run);
        for (const app::EdgeTiming& edge : {timing.rise, timing.fall}) {
            EXPECT_GT(edge.arrival_s, 100e-12);
            EXPECT_LT(edge.arrival_s, 1e-9);
            EXPECT_GT(edge.slew_s, 10e-12);
            EXPECT_LT(edge.slew_s, 1e-9);
        }
        std::cout << point.net.driver_cell << ": arrival rise " << timing.rise.arrival_s << " s, fall "
                  << timing.fall.arrival_s << " s; slew rise " << timing.rise.slew_s << " s, fall "
                  << timing.fall.slew_s << " s\n";
        EXPECT_NO_THROW(app::read_back_sdf(point, run, timing.sdf));
    }
}

TEST(StaPath, KitAndOwnLibertyTogetherFail)
{
    app::StaPathRun run = kit_run("kit_and_own");
    run.liberty.push_back(project_path("liberty/blocknetcap_typ_1p20V_25C.lib"));
    const std::string error = error_of([&] { app::run_sta_path(flop_point(), run); });
    EXPECT_TRUE(holds(error, "Warning")) << error;
    EXPECT_TRUE(holds(error, "not found in cell blocknetcap_typ_1p20V_25C")) << error;
}

// failing runs

TEST(StaPath, LibertyWithWarningFails)
{
    app::StaPathRun run = kit_run("broken_liberty");
    run.liberty.push_back(case_path("sta_path_broken.lib"));
    const std::string error = error_of([&] { app::run_sta_path(flop_point(), run); });
    EXPECT_TRUE(holds(error, "Warning")) << error;
    EXPECT_TRUE(holds(error, "capacitive_load_units")) << error;
    EXPECT_TRUE(holds(error, "broken_liberty")) << error;
}

TEST(StaPath, MissingSpefFails)
{
    const std::string error = error_of([] { app::run_sta_path(flop_point(), kit_run("missing_spef", "no_such.spef")); });
    EXPECT_TRUE(holds(error, "Error")) << error;
    EXPECT_TRUE(holds(error, "no_such.spef")) << error;
}

TEST(StaPath, SpefOfOtherNetFails)
{
    const std::string error = error_of([] { app::run_sta_path(flop_point(), kit_run("other_net", "sta_path_other_net.spef")); });
    EXPECT_TRUE(holds(error, "Warning")) << error;
    EXPECT_TRUE(holds(error, "other_net not found")) << error;
}

TEST(StaPath, MissingProgramFails)
{
    app::StaPathRun run = kit_run("missing_program");
    run.program = "no_such_sta";
    const std::string error = error_of([&] { app::run_sta_path(flop_point(), run); });
    EXPECT_TRUE(holds(error, "no_such_sta is not found")) << error;
    EXPECT_TRUE(holds(error, "missing_program")) << error;
}

TEST(StaPath, NonZeroExitFails)
{
    app::StaPathRun run = kit_run("non_zero_exit");
    run.program = "false";
    const std::string error = error_of([&] { app::run_sta_path(flop_point(), run); });
    EXPECT_TRUE(holds(error, "false exits with status 1")) << error;
}

TEST(StaPath, PathThatTclCannotCarryFails)
{
    EXPECT_TRUE(holds(error_of([] { app::run_sta_path(flop_point(), kit_run("run folder")); }), "cannot carry"));
    EXPECT_TRUE(holds(error_of([] { app::run_sta_path(flop_point(), kit_run("run{folder")); }), "cannot carry"));
    EXPECT_NO_THROW(app::run_sta_path(flop_point(), kit_run("run_folder")));
}

TEST(StaPath, InputSlewNotPositiveFails)
{
    app::WithheldPoint point = flop_point();
    point.input_slew_ns = 0;
    EXPECT_THROW(app::run_sta_path(point, kit_run("zero_slew")), rc::Error);
    point.input_slew_ns = std::nan("");
    EXPECT_THROW(app::run_sta_path(point, kit_run("nan_slew")), rc::Error);
}

// report parsing

class StaPathReport : public ::testing::Test {
protected:
    // each test is a process of its own, so each takes a run folder of its own
    void SetUp() override
    {
        const app::StaPathRun run = kit_run(std::string("report_")
                                            + ::testing::UnitTest::GetInstance()->current_test_info()->name());
        app::run_sta_path(flop_point(), run);
        report_ = read_text(run.folder / "point_ladder_fall.json");
        sdf_ = read_text(run.folder / "point_ladder.sdf");
    }

    static app::EdgeTiming parse(const std::string& text)
    {
        return app::parse_path_report(text, "point_ladder", "CLK", "fall.json");
    }

    static std::string sdf_error(const std::string& text)
    {
        return error_of([&] { app::sdf_interconnect(text, "launch/Q", "capture/D", "path.sdf"); });
    }

    static inline std::string report_;
    static inline std::string sdf_;
};

TEST_F(StaPathReport, ReadsTheRunsReport)
{
    const app::EdgeTiming timing = parse(report_);
    EXPECT_GT(timing.arrival_s, 0);
    EXPECT_GT(timing.slew_s, 0);
}

TEST_F(StaPathReport, GarbledLineFails)
{
    const int line = line_of(report_, "\"slew\"", 4);
    ASSERT_GT(line, 0);
    const std::string error = error_of([&] { parse(with_line(report_, line, "      \"slew\": 1.3x4e-10")); });
    EXPECT_TRUE(holds(error, "fall.json:" + std::to_string(line) + ":")) << error;

    const int brace = line_of(report_, "\"checks\"");
    EXPECT_TRUE(holds(error_of([&] { parse(with_line(report_, brace, "{\"checks\": (")); }),
                      "fall.json:" + std::to_string(brace) + ":"));
    EXPECT_TRUE(holds(error_of([&] { parse(report_ + "Startpoint: launch\n"); }), "text after the report"));
    EXPECT_TRUE(holds(error_of([&] { parse(report_.substr(0, report_.size() / 2)); }), "fall.json"));
    EXPECT_TRUE(holds(error_of([&] { parse(""); }), "ends early"));
}

TEST_F(StaPathReport, MissingFigureFails)
{
    const int slew = line_of(report_, "\"slew\"", 4);
    const int arrival = line_of(report_, "\"arrival\"", 4);
    ASSERT_EQ(slew, arrival + 1);
    std::string last = line_text(report_, arrival);
    ASSERT_EQ(last.back(), ',');
    last.pop_back();
    std::string text = with_line(with_line(report_, slew, ""), arrival, last);
    EXPECT_TRUE(holds(error_of([&] { parse(text); }), "no 'slew'"));

    text = with_line(report_, arrival, "");
    EXPECT_TRUE(holds(error_of([&] { parse(text); }), "no 'arrival'"));

    text = with_line(report_, line_of(report_, "data_arrival_time"), "");
    EXPECT_TRUE(holds(error_of([&] { parse(text); }), "no 'data_arrival_time'"));
}

TEST_F(StaPathReport, ValueNotPositiveFails)
{
    const int slew = line_of(report_, "\"slew\"", 4);
    EXPECT_TRUE(holds(error_of([&] { parse(with_line(report_, slew, "      \"slew\": 0.000e+00")); }),
                      "slew at capture/D is not positive"));
    EXPECT_TRUE(holds(error_of([&] { parse(with_line(report_, slew, "      \"slew\": -1.000e-12")); }),
                      "slew at capture/D is not positive"));
    EXPECT_TRUE(holds(error_of([&] { parse(with_line(report_, slew, "      \"slew\": 1e999")); }), "not finite"));
    EXPECT_TRUE(holds(error_of([&] { parse(with_line(report_, slew, "      \"slew\": inf")); }), "unparsed value"));
}

TEST_F(StaPathReport, OtherPathFails)
{
    EXPECT_TRUE(holds(error_of([] { app::parse_path_report(report_, "other_net", "CLK", "fall.json"); }),
                      "'net' is 'point_ladder', not 'other_net'"));
    EXPECT_TRUE(holds(error_of([] { app::parse_path_report(report_, "point_ladder", "GATE", "fall.json"); }),
                      "not 'launch/GATE'"));

    std::string text = report_;
    text.replace(text.find("\"source_clock_edge\": \"rise\""), 27, "\"source_clock_edge\": \"fall\"");
    EXPECT_TRUE(holds(error_of([&] { parse(text); }), "'source_clock_edge' is 'fall'"));

    text = report_;
    text.replace(text.find("\"endpoint\": \"capture/D\""), 23, "\"endpoint\": \"capture/Q\"");
    EXPECT_TRUE(holds(error_of([&] { parse(text); }), "'endpoint' is 'capture/Q'"));

    text = report_;
    text.replace(text.find("\"type\": \"check\""), 15, "\"type\": \"other\"");
    EXPECT_TRUE(holds(error_of([&] { parse(text); }), "path type 'other'"));

    const int first = line_of(report_, "\"checks\"");
    EXPECT_TRUE(holds(error_of([&] { parse(with_line(report_, first, "{\"checks\": [], \"other\": [")); }),
                      "holding only 'checks'"));
}

// SDF parsing

TEST_F(StaPathReport, ReadsTheRunsInterconnect)
{
    const app::InterconnectDelay delay = app::sdf_interconnect(sdf_, "launch/Q", "capture/D", "path.sdf");
    EXPECT_GT(delay.rise_s, 0);
    EXPECT_GT(delay.fall_s, 0);
    EXPECT_LT(delay.rise_s, 1e-9);
    EXPECT_LT(delay.fall_s, 1e-9);
}

TEST(StaPathSdf, MaxOfEachTriple)
{
    const std::string head = "(DELAYFILE\n (TIMESCALE 1ns)\n";
    const app::InterconnectDelay two = app::sdf_interconnect(
        head + " (INTERCONNECT launch/Q capture/D (0.001::0.002) (0.003:0.0035:0.004))\n)\n", "launch/Q", "capture/D", "a.sdf");
    EXPECT_DOUBLE_EQ(two.rise_s, 0.002e-9);
    EXPECT_DOUBLE_EQ(two.fall_s, 0.004e-9);

    const app::InterconnectDelay one = app::sdf_interconnect(
        head + " (INTERCONNECT launch/Q capture/D (0.001::0.005))\n)\n", "launch/Q", "capture/D", "a.sdf");
    EXPECT_DOUBLE_EQ(one.rise_s, 0.005e-9);
    EXPECT_DOUBLE_EQ(one.fall_s, 0.005e-9);
}

TEST_F(StaPathReport, GarbledInterconnectFails)
{
    const int line = line_of(sdf_, "INTERCONNECT launch/Q capture/D");
    ASSERT_GT(line, 0);
    const std::string at = "path.sdf:" + std::to_string(line) + ":";

    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, line, "")), "no INTERCONNECT launch/Q capture/D"));
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, line, "    (INTERCONNECT launch/Q capture/D (0.004::0.004) (0.004::)")), at));
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, line, "    (INTERCONNECT launch/Q capture/D (0.004::0.004) (0.004::))")),
                      at + " no max"));
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, line, "    (INTERCONNECT launch/Q capture/D (0.004::0.0x4) (0.004::0.004))")),
                      at + " max '0.0x4'"));
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, line, "    (INTERCONNECT launch/Q capture/D (0.004::nan) (0.004::0.004))")),
                      at + " max 'nan'"));
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, line, "    (INTERCONNECT launch/Q capture/D (0.004::-0.001) (0.004::0.004))")),
                      "negative"));
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, line, "    (INTERCONNECT launch/Q capture/D (0.004::0.004) (0.004::0.004) (0.004::0.004))")),
                      "neither one nor two"));
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, line, "    (INTERCONNECT launch/Q capture/D 0.004)")), at + " garbled"));
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, line, "    (INTERCONNECT launch/Q capture/D (0.004::0.004)(0.004::0.004))")),
                      at + " garbled"));
}

TEST_F(StaPathReport, InterconnectTwiceFails)
{
    const int line = line_of(sdf_, "INTERCONNECT launch/Q capture/D");
    const std::string entry = line_text(sdf_, line);
    const std::string text = with_line(sdf_, line, entry + "\n" + entry);
    EXPECT_TRUE(holds(sdf_error(text), "a second INTERCONNECT"));
}

TEST_F(StaPathReport, SdfFrameFails)
{
    const int timescale = line_of(sdf_, "TIMESCALE");
    ASSERT_GT(timescale, 0);
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, timescale, " (TIMESCALE 1ps)")), "not 1ns"));
    EXPECT_TRUE(holds(sdf_error(with_line(sdf_, timescale, "")), "no TIMESCALE"));
    EXPECT_TRUE(holds(sdf_error(sdf_.substr(0, sdf_.rfind(')'))), "unbalanced"));
    EXPECT_TRUE(holds(sdf_error(sdf_ + ")\n"), "unbalanced"));
}

TEST(StaPathSdf, MissingSdfFails)
{
    EXPECT_THROW(app::read_back_sdf(flop_point(), kit_run("missing_sdf"), case_path("no_such.sdf")), rc::Error);
}

TEST(StaPath, ClockPinWithoutTheInputSlewFails)
{
    // an ideal clock leaves launch/CLK at no slew, so the cell delay would be read at the wrong input slew;
    // the project's scripts without the line that propagates the clock
    app::StaPathRun run = kit_run("ideal_clock");
    run.scripts = std::filesystem::path(STA_TEST_RUN_FOLDER) / "ideal_clock_scripts";
    std::filesystem::create_directories(run.scripts);
    std::filesystem::copy_file(project_path("sta/sdf_read.tcl"), run.scripts / "sdf_read.tcl",
                               std::filesystem::copy_options::overwrite_existing);
    std::ifstream script(project_path("sta/path.tcl"));
    std::ofstream ideal(run.scripts / "path.tcl");
    int dropped = 0;
    for (std::string line; std::getline(script, line);) {
        if (line.rfind("set_propagated_clock", 0) == 0) {
            ++dropped;
            continue;
        }
        ideal << line << "\n";
    }
    ideal.close();
    ASSERT_EQ(dropped, 1);
    try {
        app::run_sta_path(flop_point(), run);
        ADD_FAILURE() << "a run whose clock pin misses the input slew passed";
    } catch (const rc::Error& error) {
        EXPECT_NE(std::string(error.what()).find("the clock is not propagated"), std::string::npos) << error.what();
    }
}

TEST(StaPathAnnotation, DriverOfTheNetAndNoPartialOne)
{
    const std::string good = "Found 2 unannotated drivers.\n clk\n launch/Q_N\nFound 0 partially unannotated drivers.\n";
    EXPECT_NO_THROW(app::check_annotation(good, "good"));

    // a cut chain, the net's own driver without parasitics, other shapes, and nothing at all
    const std::string cut = "Found 1 unannotated drivers.\n clk\nFound 1 partially unannotated drivers.\n launch/Q\n  capture/D\n";
    const std::string bare = "Found 2 unannotated drivers.\n clk\n launch/Q\nFound 0 partially unannotated drivers.\n";
    const std::string swapped = "Found 0 partially unannotated drivers.\nFound 1 unannotated drivers.\n clk\n";
    const std::string garbled = "Found 1 unannotated drivers.\nclk\nFound 0 partially unannotated drivers.\n";
    const std::string short_text = "Found 1 unannotated drivers.\n clk\n";
    for (const auto& [text, part] : std::vector<std::pair<std::string, std::string>>{
             {cut, "partially unannotated"}, {bare, "has no parasitics"}, {swapped, "come before"},
             {garbled, "is not a line"}, {short_text, "not complete"}, {"", "not complete"}}) {
        try {
            app::check_annotation(text, "report");
            ADD_FAILURE() << "passed: " << text;
        } catch (const rc::Error& error) {
            EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
        }
    }
}

TEST(StaPath, SpefWithACutChainFails)
{
    // the test ladder without its second resistor: OpenSTA reads it without a warning
    app::StaPathRun run = kit_run("cut_chain", "sta_path_ladder_cut.spef");
    try {
        app::run_sta_path(flop_point(), run);
        ADD_FAILURE() << "a path on a cut chain passed";
    } catch (const rc::Error& error) {
        EXPECT_NE(std::string(error.what()).find("partially unannotated"), std::string::npos) << error.what();
    }
}
