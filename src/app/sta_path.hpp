#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "app/withheld.hpp"

namespace bnc::app {

// the Verilog path design of a point P: module P with the inputs clk, rst_n and d_in and the output
// q_out, the net P from launch/Q (the point's driver, sg13g2_dfrbp_1 clocked on CLK or sg13g2_dlhq_1
// on GATE) to capture/D (sg13g2_dfrbp_1). Another driver or receiver, a related pin that does not fit
// the driver and a name that is not a letter followed by letters, digits and underscores, or that is
// one of the design's own names, throw rc::Error
std::string path_verilog(const WithheldPoint& point);

struct StaPathRun {
    std::vector<std::filesystem::path> liberty;   // read in this order
    std::filesystem::path spef;
    std::filesystem::path folder;                 // run folder, made if missing
    std::filesystem::path scripts = "sta";        // holds path.tcl and sdf_read.tcl
    std::string program = "sta";
};

// arrival at capture/D from the clock port's edge at time 0, and the slew there
struct EdgeTiming {
    double arrival_s = 0;
    double slew_s = 0;
};

struct StaPathTiming {
    EdgeTiming rise;
    EdgeTiming fall;
    std::filesystem::path sdf;   // written by OpenSTA in the run folder
};

// writes the point's design (P.v) and a Tcl wrapper into the run folder and runs
// sta -no_init -no_splash -exit on the scripts' path.tcl, which reports the rising and the falling
// data edge at capture/D in JSON and writes the design's SDF. A program that cannot be run or exits
// non-zero, an output line with Warning or Error or any other output line, a missing or garbled figure
// and a non-finite or non-positive value throw rc::Error naming the run folder, and the line where
// there is one
StaPathTiming run_sta_path(const WithheldPoint& point, const StaPathRun& run);

// one report_checks -format json of the path design (a rise or fall report of path.tcl): arrival and
// slew at capture/D from the path launched at launch/LAUNCH_PIN by the rising edge of clk at time 0
// over the net NET, with exactly the points launch/Q and capture/D after the clock path. Any other
// shape, a garbled line, a missing figure and a non-finite or non-positive value throw rc::Error
// naming `where` and the line
EdgeTiming parse_path_report(const std::string& text, const std::string& net, const std::string& launch_pin,
                             const std::string& where);

// the INTERCONNECT delay of launch/Q to capture/D, rise and fall, in seconds
struct InterconnectDelay {
    double rise_s = 0;
    double fall_s = 0;
};

// the INTERCONNECT entry from `from` to `to` of an SDF text in TIMESCALE 1ns, read as the max of
// each (min:typ:max) triple, which is what write_sdf fills along with min (typ stays empty without
// -include_typ). One triple stands for both edges. A missing entry or one given twice, a garbled
// INTERCONNECT line, a triple without max, another timescale, unbalanced parentheses and a non-finite
// or negative value throw rc::Error naming `where` and the line
// the text of report_parasitic_annotation -report_unannotated: the net's driver (launch/Q) must not be
// among the unannotated drivers, and no driver may be partially unannotated, since OpenSTA reads a SPEF
// whose chain is cut without a warning and times the net on what remains. Another shape of text throws
// rc::Error naming `where` and the line
void check_annotation(const std::string& text, const std::string& where);

InterconnectDelay sdf_interconnect(const std::string& text, const std::string& from, const std::string& to,
                                   const std::string& where);

// runs sta on the scripts' sdf_read.tcl, which reads the point's design (P.v in the run folder) and the
// SDF back; every output line fails it as in run_sta_path
void read_back_sdf(const WithheldPoint& point, const StaPathRun& run, const std::filesystem::path& sdf);

}
