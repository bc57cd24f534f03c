#include "app/sta_path.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

#include "rc/net.hpp"
#include "writers/subckt.hpp"

namespace bnc::app {

namespace {

const char* const receiver_cell = "sg13g2_dfrbp_1";
const char* const receiver_pin = "D";

bool simple_name(const std::string& name)
{
    static const std::regex pattern("[A-Za-z][A-Za-z0-9_]*");
    return std::regex_match(name, pattern);
}

// a value of the JSON subset that report_checks prints
struct Json {
    enum class Kind { object, array, text, number, boolean, null } kind = Kind::null;
    std::vector<std::pair<std::string, Json>> members;
    std::vector<Json> items;
    std::string text;
    double number = 0;
    int line = 0;
};

class JsonReader {
public:
    JsonReader(const std::string& text, const std::string& where) : text_(text), where_(where) {}

    Json document()
    {
        Json value = read_value();
        skip_space();
        if (position_ != text_.size())
            fail("text after the report");
        return value;
    }

    [[noreturn]] void fail(const std::string& what) const
    {
        throw rc::Error(where_ + ":" + std::to_string(line_) + ": " + what);
    }

private:
    void skip_space()
    {
        while (position_ < text_.size()) {
            const char c = text_[position_];
            if (c == '\n')
                ++line_;
            else if (c != ' ' && c != '\t' && c != '\r')
                return;
            ++position_;
        }
    }

    char peek()
    {
        skip_space();
        if (position_ == text_.size())
            fail("the report ends early");
        return text_[position_];
    }

    void expect(char c)
    {
        if (peek() != c)
            fail(std::string("expected '") + c + "'");
        ++position_;
    }

    std::string read_text()
    {
        expect('"');
        std::string value;
        while (position_ < text_.size() && text_[position_] != '"') {
            const char c = text_[position_];
            if (c == '\n' || c == '\\')
                fail("unexpected character in a string");
            value += c;
            ++position_;
        }
        if (position_ == text_.size())
            fail("unterminated string");
        ++position_;
        return value;
    }

    Json read_value()
    {
        Json value;
        const char c = peek();
        value.line = line_;
        if (c == '{') {
            value.kind = Json::Kind::object;
            ++position_;
            if (peek() == '}') {
                ++position_;
                return value;
            }
            while (true) {
                std::string key = read_text();
                for (const auto& member : value.members)
                    if (member.first == key)
                        fail("key '" + key + "' given twice");
                expect(':');
                value.members.emplace_back(std::move(key), read_value());
                if (peek() == '}') {
                    ++position_;
                    return value;
                }
                expect(',');
            }
        }
        if (c == '[') {
            value.kind = Json::Kind::array;
            ++position_;
            if (peek() == ']') {
                ++position_;
                return value;
            }
            while (true) {
                value.items.push_back(read_value());
                if (peek() == ']') {
                    ++position_;
                    return value;
                }
                expect(',');
            }
        }
        if (c == '"') {
            value.kind = Json::Kind::text;
            value.text = read_text();
            return value;
        }
        static const std::regex number("-?(0|[1-9][0-9]*)(\\.[0-9]+)?([eE][-+]?[0-9]+)?");
        static const std::regex word("true|false|null");
        std::size_t end = position_;
        while (end < text_.size() && std::string(",]} \t\r\n").find(text_[end]) == std::string::npos)
            ++end;
        const std::string token = text_.substr(position_, end - position_);
        if (std::regex_match(token, number)) {
            value.kind = Json::Kind::number;
            value.number = std::strtod(token.c_str(), nullptr);
        } else if (std::regex_match(token, word)) {
            value.kind = token == "null" ? Json::Kind::null : Json::Kind::boolean;
            value.text = token;
        } else {
            fail("unparsed value '" + token + "'");
        }
        position_ = end;
        return value;
    }

    const std::string& text_;
    std::string where_;
    std::size_t position_ = 0;
    int line_ = 1;
};

class ReportView {
public:
    explicit ReportView(const std::string& where) : where_(where) {}

    [[noreturn]] void fail(const Json& value, const std::string& what) const
    {
        throw rc::Error(where_ + ":" + std::to_string(value.line) + ": " + what);
    }

    const Json& member(const Json& object, const std::string& key) const
    {
        if (object.kind != Json::Kind::object)
            fail(object, "expected an object holding '" + key + "'");
        for (const auto& entry : object.members)
            if (entry.first == key)
                return entry.second;
        fail(object, "no '" + key + "'");
    }

    const std::vector<Json>& array(const Json& object, const std::string& key) const
    {
        const Json& value = member(object, key);
        if (value.kind != Json::Kind::array)
            fail(value, "'" + key + "' is not an array");
        return value.items;
    }

    std::string text(const Json& object, const std::string& key) const
    {
        const Json& value = member(object, key);
        if (value.kind != Json::Kind::text)
            fail(value, "'" + key + "' is not a string");
        return value.text;
    }

    void expect_text(const Json& object, const std::string& key, const std::string& expected) const
    {
        const std::string value = text(object, key);
        if (value != expected)
            fail(member(object, key), "'" + key + "' is '" + value + "', not '" + expected + "'");
    }

    double number(const Json& object, const std::string& key) const
    {
        const Json& value = member(object, key);
        if (value.kind != Json::Kind::number)
            fail(value, "'" + key + "' is not a number");
        if (!std::isfinite(value.number))
            fail(value, "'" + key + "' is not finite");
        return value.number;
    }

private:
    std::string where_;
};

std::string read_whole(const std::filesystem::path& file)
{
    std::ifstream input(file);
    if (!input)
        throw rc::Error("cannot read " + file.string());
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

void write_whole(const std::filesystem::path& file, const std::string& text)
{
    std::ofstream output(file);
    output << text;
    output.close();
    if (!output)
        throw rc::Error("cannot write " + file.string());
}

// Tcl braces and the shell's single quotes carry a path unchanged only without these characters
std::string plain_path(const std::filesystem::path& path)
{
    const std::string text = std::filesystem::absolute(path).lexically_normal().string();
    if (text.find_first_of("{}\\'\"$[] \t\n") != std::string::npos)
        throw rc::Error("the path " + text + " holds a character that the Tcl wrapper cannot carry");
    return text;
}

bool on_path(const std::string& program)
{
    if (program.find('/') != std::string::npos)
        return ::access(program.c_str(), X_OK) == 0;
    const char* path = std::getenv("PATH");
    std::istringstream folders(path != nullptr ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':'))
        if (!folder.empty() && ::access((std::filesystem::path(folder) / program).c_str(), X_OK) == 0)
            return true;
    return false;
}

// sta on a wrapper in the run folder; every output line fails the run, because the scripts send
// their reports to files and a clean run prints nothing
void run_sta(const StaPathRun& run, const std::string& wrapper_name, const std::string& wrapper)
{
    const std::string folder = plain_path(run.folder);
    if (!on_path(run.program))
        throw rc::Error("run " + folder + ": the program " + run.program + " is not found");
    write_whole(run.folder / wrapper_name, wrapper);

    const std::string log_name = std::filesystem::path(wrapper_name).stem().string() + ".log";
    const std::string command = "cd '" + folder + "' && '" + run.program + "' -no_init -no_splash -exit "
                                + wrapper_name + " > " + log_name + " 2>&1";
    const int status = std::system(command.c_str());
    const std::string log = (run.folder / log_name).string();

    std::istringstream lines(read_whole(run.folder / log_name));
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
            throw rc::Error("run " + folder + ": " + log + ":" + std::to_string(number) + ": " + line);
        if (!line.empty())
            throw rc::Error("run " + folder + ": " + log + ":" + std::to_string(number) + ": unexpected output '"
                            + line + "'");
    }
    if (status == -1 || !WIFEXITED(status))
        throw rc::Error("run " + folder + ": " + run.program + " cannot be run");
    if (WEXITSTATUS(status) != 0)
        throw rc::Error("run " + folder + ": " + run.program + " exits with status "
                        + std::to_string(WEXITSTATUS(status)));
}

std::string tcl_list(const std::vector<std::filesystem::path>& paths)
{
    std::string list;
    for (const auto& path : paths)
        list += (list.empty() ? "" : " ") + plain_path(path);
    return list;
}

std::string design_variables(const WithheldPoint& point, const StaPathRun& run)
{
    if (run.liberty.empty())
        throw rc::Error("run " + run.folder.string() + ": no Liberty file");
    return "set liberty_files {" + tcl_list(run.liberty) + "}\n"
           + "set verilog_file {" + plain_path(run.folder / (point.net.name + ".v")) + "}\n"
           + "set top " + point.net.name + "\n";
}

double number_in(const std::string& text, const std::string& what, const std::string& where)
{
    if (text.empty())
        throw rc::Error(where + ": no " + what);
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || errno != 0 || !std::isfinite(value))
        throw rc::Error(where + ": " + what + " '" + text + "' is not a finite number");
    if (value < 0)
        throw rc::Error(where + ": " + what + " " + text + " is negative");
    return value;
}

}

std::string path_verilog(const WithheldPoint& point)
{
    const std::string& name = point.net.name;
    const std::string related_pin = arc_related_pin(point.net.driver_cell, point.net.driver_pin);
    if (point.related_pin != related_pin)
        throw rc::Error("point " + name + ": related pin " + point.related_pin + " does not fit the driver "
                        + point.net.driver_cell + "/" + point.net.driver_pin + ", whose arc starts at " + related_pin);
    if (point.net.receiver_cell != receiver_cell || point.net.receiver_pin != receiver_pin)
        throw rc::Error("point " + name + ": the receiver " + point.net.receiver_cell + "/" + point.net.receiver_pin
                        + " is not " + receiver_cell + "/" + receiver_pin);
    if (!simple_name(name))
        throw rc::Error("point '" + name + "': the name is not a letter followed by letters, digits and underscores");
    for (const char* own : {"clk", "rst_n", "d_in", "q_out", "launch", "capture"})
        if (name == own)
            throw rc::Error("point " + name + ": the name is one of the path design's own names");

    std::string launch;
    if (point.net.driver_cell == "sg13g2_dfrbp_1")
        launch = "  sg13g2_dfrbp_1 launch (.CLK(clk), .D(d_in), .RESET_B(rst_n), .Q(" + name + "), .Q_N());\n";
    else
        launch = "  sg13g2_dlhq_1 launch (.GATE(clk), .D(d_in), .Q(" + name + "));\n";

    return "// path design of point " + name + ", written by blocknetcap\n"
           "module " + name + " (clk, rst_n, d_in, q_out);\n"
           "  input clk;\n"
           "  input rst_n;\n"
           "  input d_in;\n"
           "  output q_out;\n"
           "\n"
           "  wire " + name + ";\n"
           "\n"
           + launch
           + "  sg13g2_dfrbp_1 capture (.CLK(clk), .D(" + name + "), .RESET_B(rst_n), .Q(q_out), .Q_N());\n"
           "endmodule\n";
}

EdgeTiming parse_path_report(const std::string& text, const std::string& net, const std::string& launch_pin,
                             const std::string& where)
{
    JsonReader reader(text, where);
    const Json document = reader.document();
    const ReportView view(where);

    if (document.kind != Json::Kind::object || document.members.size() != 1)
        view.fail(document, "expected an object holding only 'checks'");
    const std::vector<Json>& checks = view.array(document, "checks");
    if (checks.size() != 1)
        view.fail(document, std::to_string(checks.size()) + " paths, not one");
    const Json& check = checks.front();

    const std::string type = view.text(check, "type");
    if (type != "check" && type != "unconstrained")
        view.fail(view.member(check, "type"), "path type '" + type + "'");
    view.expect_text(check, "path_type", "max");
    view.expect_text(check, "startpoint", "launch/Q");
    view.expect_text(check, "endpoint", "capture/D");
    view.expect_text(check, "source_clock", "clk");
    view.expect_text(check, "source_clock_edge", "rise");

    // clock path
    const std::vector<Json>& clock_path = view.array(check, "source_clock_path");
    if (clock_path.size() != 2)
        view.fail(view.member(check, "source_clock_path"), "the clock path has " + std::to_string(clock_path.size())
                                                               + " points, not clk and launch/" + launch_pin);
    view.expect_text(clock_path[0], "pin", "clk");
    view.expect_text(clock_path[1], "pin", "launch/" + launch_pin);
    for (const Json& point : clock_path)
        if (view.number(point, "arrival") != 0)
            view.fail(view.member(point, "arrival"), "the clock arrives after time 0");

    // data path
    const std::vector<Json>& data_path = view.array(check, "source_path");
    if (data_path.size() != 2)
        view.fail(view.member(check, "source_path"), "the data path has " + std::to_string(data_path.size())
                                                         + " points, not launch/Q and capture/D");
    view.expect_text(data_path[0], "pin", "launch/Q");
    view.expect_text(data_path[1], "pin", "capture/D");
    for (const Json& point : data_path)
        view.expect_text(point, "net", net);

    const Json& end = data_path[1];
    EdgeTiming timing;
    timing.arrival_s = view.number(end, "arrival");
    timing.slew_s = view.number(end, "slew");
    if (timing.arrival_s <= 0)
        view.fail(view.member(end, "arrival"), "the arrival at capture/D is not positive");
    if (timing.slew_s <= 0)
        view.fail(view.member(end, "slew"), "the slew at capture/D is not positive");
    // an unconstrained path has no data_arrival_time
    if (type == "check" && view.number(check, "data_arrival_time") != timing.arrival_s)
        view.fail(view.member(check, "data_arrival_time"), "data_arrival_time differs from the arrival at capture/D");
    return timing;
}

void check_annotation(const std::string& text, const std::string& where)
{
    std::istringstream in(text);
    std::string line;
    int number = 0;
    int sections = 0;
    bool partial = false;
    while (std::getline(in, line)) {
        ++number;
        const std::string at = where + ":" + std::to_string(number);
        int count = 0;
        char rest[64] = {0};
        if (std::sscanf(line.c_str(), "Found %d unannotated drivers%63s", &count, rest) == 2 && std::string(rest) == ".") {
            if (sections != 0)
                throw rc::Error(at + ": a second list of unannotated drivers");
            sections = 1;
            partial = false;
            continue;
        }
        if (std::sscanf(line.c_str(), "Found %d partially unannotated drivers%63s", &count, rest) == 2
            && std::string(rest) == ".") {
            if (sections != 1)
                throw rc::Error(at + ": the partially unannotated drivers come before the unannotated ones");
            if (count != 0)
                throw rc::Error(at + ": OpenSTA found " + std::to_string(count)
                                + " partially unannotated drivers, so a net's parasitics are cut");
            sections = 2;
            partial = true;
            continue;
        }
        if (sections == 0 || line.empty() || line[0] != ' ')
            throw rc::Error(at + ": '" + line + "' is not a line of the annotation report");
        if (partial)
            throw rc::Error(at + ": '" + line + "' lies under no partially unannotated driver");
        if (line == " launch/Q")
            throw rc::Error(at + ": the net's driver launch/Q has no parasitics");
    }
    if (sections != 2)
        throw rc::Error(where + ": the annotation report is not complete");
}

InterconnectDelay sdf_interconnect(const std::string& text, const std::string& from, const std::string& to,
                                   const std::string& where)
{
    static const std::regex interconnect("\\s*\\(INTERCONNECT (\\S+) (\\S+)((?: \\([^()]*\\))+)\\)\\s*");
    static const std::regex triple(" \\(([^():]*):([^():]*):([^():]*)\\)");
    static const std::regex timescale("\\s*\\(TIMESCALE (\\S+)\\)\\s*");

    std::istringstream lines(text);
    std::string line;
    int number = 0;
    int depth = 0;
    int found_line = 0;
    bool nanoseconds = false;
    InterconnectDelay delay;
    while (std::getline(lines, line)) {
        ++number;
        const std::string here = where + ":" + std::to_string(number);
        for (const char c : line) {
            depth += c == '(' ? 1 : c == ')' ? -1 : 0;
            if (depth < 0)
                throw rc::Error(here + ": unbalanced parentheses");
        }

        std::smatch match;
        if (line.find("TIMESCALE") != std::string::npos) {
            if (!std::regex_match(line, match, timescale) || match[1] != "1ns")
                throw rc::Error(here + ": the timescale is not 1ns: '" + line + "'");
            nanoseconds = true;
        }
        if (line.find("INTERCONNECT") == std::string::npos)
            continue;
        if (!std::regex_match(line, match, interconnect))
            throw rc::Error(here + ": garbled INTERCONNECT entry '" + line + "'");
        if (match[1] != from || match[2] != to)
            continue;
        if (found_line != 0)
            throw rc::Error(here + ": a second INTERCONNECT " + from + " " + to + " (the first is on line "
                            + std::to_string(found_line) + ")");
        found_line = number;

        const std::string values = match[3];
        std::vector<double> maxima;
        std::size_t covered = 0;
        for (auto it = std::sregex_iterator(values.begin(), values.end(), triple); it != std::sregex_iterator(); ++it) {
            if (static_cast<std::size_t>(it->position()) != covered)
                break;
            covered += it->length();
            const std::string low = (*it)[1];
            const std::string typical = (*it)[2];
            number_in(low, "min", here);
            if (!typical.empty())
                number_in(typical, "typ", here);
            maxima.push_back(number_in((*it)[3], "max", here));
        }
        if (covered != values.size() || (maxima.size() != 1 && maxima.size() != 2))
            throw rc::Error(here + ": INTERCONNECT " + from + " " + to
                            + " holds neither one nor two (min:typ:max) triples: '" + line + "'");
        delay.rise_s = maxima.front() * 1e-9;
        delay.fall_s = maxima.back() * 1e-9;
    }
    if (depth != 0)
        throw rc::Error(where + ": unbalanced parentheses at the end");
    if (!nanoseconds)
        throw rc::Error(where + ": no TIMESCALE");
    if (found_line == 0)
        throw rc::Error(where + ": no INTERCONNECT " + from + " " + to);
    return delay;
}

StaPathTiming run_sta_path(const WithheldPoint& point, const StaPathRun& run)
{
    const std::string verilog = path_verilog(point);
    std::filesystem::create_directories(run.folder);
    const std::string& name = point.net.name;
    if (!std::isfinite(point.input_slew_ns) || point.input_slew_ns <= 0)
        throw rc::Error("point " + name + ": the input slew is not finite and positive");
    write_whole(run.folder / (name + ".v"), verilog);

    StaPathTiming timing;
    timing.sdf = run.folder / (name + ".sdf");
    const std::filesystem::path rise_report = run.folder / (name + "_rise.json");
    const std::filesystem::path fall_report = run.folder / (name + "_fall.json");
    const std::filesystem::path clock_report = run.folder / (name + "_clock.txt");
    const std::filesystem::path annotation_report = run.folder / (name + "_annotation.txt");
    for (const auto& file : {timing.sdf, rise_report, fall_report, clock_report, annotation_report})
        std::filesystem::remove(file);

    const std::string wrapper = design_variables(point, run)
                                + "set spef_file {" + plain_path(run.spef) + "}\n"
                                + "set launch_pin " + point.related_pin + "\n"
                                + "set input_slew_ns " + writers::spice_number(point.input_slew_ns) + "\n"
                                + "set rise_report {" + plain_path(rise_report) + "}\n"
                                + "set fall_report {" + plain_path(fall_report) + "}\n"
                                + "set clock_report {" + plain_path(clock_report) + "}\n"
                                + "set annotation_report {" + plain_path(annotation_report) + "}\n"
                                + "set sdf_file {" + plain_path(timing.sdf) + "}\n"
                                + "source {" + plain_path(run.scripts / "path.tcl") + "}\n";
    run_sta(run, "path_wrapper.tcl", wrapper);

    if (!std::filesystem::exists(annotation_report))
        throw rc::Error("run " + plain_path(run.folder) + ": no annotation report");
    check_annotation(read_whole(annotation_report), annotation_report.string());

    // an ideal clock reaches launch/CLK with no slew whatever the reports print for it, so the clock must
    // be propagated for the cell delay to be read at the input slew
    if (!std::filesystem::exists(clock_report) || read_whole(clock_report) != "propagated 1\n")
        throw rc::Error("run " + plain_path(run.folder) + ": the clock is not propagated, so launch/"
                        + point.related_pin + " would get no slew (" + clock_report.string() + ")");

    const std::string folder = plain_path(run.folder);
    timing.rise = parse_path_report(read_whole(rise_report), name, point.related_pin, rise_report.string());
    timing.fall = parse_path_report(read_whole(fall_report), name, point.related_pin, fall_report.string());

    if (!std::filesystem::exists(timing.sdf))
        throw rc::Error("run " + folder + ": no SDF written");
    return timing;
}

void read_back_sdf(const WithheldPoint& point, const StaPathRun& run, const std::filesystem::path& sdf)
{
    path_verilog(point);
    if (!std::filesystem::exists(sdf))
        throw rc::Error("run " + run.folder.string() + ": no SDF file " + sdf.string());
    const std::string wrapper = design_variables(point, run)
                                + "set sdf_file {" + plain_path(sdf) + "}\n"
                                + "source {" + plain_path(run.scripts / "sdf_read.tcl") + "}\n";
    run_sta(run, "sdf_wrapper.tcl", wrapper);
}

}
