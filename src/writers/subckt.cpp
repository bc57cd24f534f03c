#include "writers/subckt.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace bnc::writers {

namespace {

void check_name(const std::string& name)
{
    const auto letter = [](char character) { return std::isalpha(static_cast<unsigned char>(character)) != 0; };
    const auto word = [](char character) {
        return std::isalnum(static_cast<unsigned char>(character)) != 0 || character == '_';
    };
    bool good = !name.empty() && letter(name.front());
    for (const char character : name)
        good = good && word(character);
    if (!good)
        throw rc::Error("the subcircuit name '" + name + "' must be a letter followed by letters, digits and underscores");
}

void check_title(const std::string& title, const std::string& name)
{
    if (title.find_first_of("\r\n") != std::string::npos)
        throw rc::Error("subcircuit " + name + ": the title must be one line");
}

void check_value(double value, const char* what, const std::string& name)
{
    if (!std::isfinite(value) || value < 0)
        throw rc::Error("subcircuit " + name + ": the " + what + " must be finite and not negative, not "
                        + spice_number(value));
}

std::string element(const std::string& label, const std::string& from, const std::string& to, double value)
{
    return label + " " + from + " " + to + " " + spice_number(value) + "\n";
}

std::string opening(const std::string& name, const std::string& title)
{
    return "* " + title + "\n.subckt " + name + " near far\n";
}

// a zero-volt source joins the ports, because a zero-ohm resistor is refused by some simulators
const char* const short_line = "vshort near far 0\n";

}

std::string spice_number(double value)
{
    if (!std::isfinite(value))
        return value != value ? "nan" : value > 0 ? "inf" : "-inf";
    char text[40];
    int digits = 1;
    for (; digits < 17; ++digits) {
        std::snprintf(text, sizeof text, "%.*g", digits, value);
        if (std::strtod(text, nullptr) == value)
            break;
    }

    // every integer digit is printed, so 50 is not written 5e+01
    if (std::abs(value) >= 1)
        digits = std::clamp(static_cast<int>(std::floor(std::log10(std::abs(value)))) + 1, digits, 17);
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

std::string ladder_subckt(const rc::Ladder& ladder, const std::string& name, const std::string& title)
{
    check_name(name);
    check_title(title, name);
    if (ladder.sections < 1)
        throw rc::Error("subcircuit " + name + ": a ladder needs at least one section, not "
                        + std::to_string(ladder.sections));
    check_value(ladder.r_ohm, "resistance", name);
    check_value(ladder.c_f, "capacitance", name);

    std::string text = opening(name, title);

    // a wire without resistance is one node
    if (ladder.r_ohm == 0) {
        text += short_line;
        if (ladder.c_f > 0)
            text += element("c0", "near", "0", ladder.c_f);
        return text + ".ends\n";
    }

    const int sections = ladder.sections;
    const auto node = [sections](int index) {
        return index == 0 ? std::string("near") : index == sections ? std::string("far") : "n" + std::to_string(index);
    };
    const double section_ohm = ladder.r_ohm / sections;
    for (int index = 1; index <= sections; ++index)
        text += element("r" + std::to_string(index), node(index - 1), node(index), section_ohm);

    // the two half capacitances that meet at an inner node are written as one
    if (ladder.c_f > 0) {
        const double end_farad = ladder.c_f / (2.0 * sections);
        const double inner_farad = ladder.c_f / sections;
        for (int index = 0; index <= sections; ++index)
            text += element("c" + std::to_string(index), node(index), "0",
                            index == 0 || index == sections ? end_farad : inner_farad);
    }
    return text + ".ends\n";
}

std::string pi_subckt(const rc::Pi& pi, const std::string& name, const std::string& title)
{
    check_name(name);
    check_title(title, name);
    check_value(pi.c_near_f, "near capacitance", name);
    check_value(pi.r_ohm, "resistance", name);
    check_value(pi.c_far_f, "far capacitance", name);

    std::string text = opening(name, title);
    text += pi.r_ohm > 0 ? element("r1", "near", "far", pi.r_ohm) : std::string(short_line);
    if (pi.c_near_f > 0)
        text += element("cnear", "near", "0", pi.c_near_f);
    if (pi.c_far_f > 0)
        text += element("cfar", "far", "0", pi.c_far_f);
    return text + ".ends\n";
}

}
