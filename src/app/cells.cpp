#include "app/cells.hpp"

#include <sstream>

namespace bnc::app {

namespace {

std::string joined(const std::vector<std::string>& words, const std::string& separator)
{
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : separator) + word;
    return text;
}

std::string or_dash(const std::string& text)
{
    return text.empty() ? "-" : text;
}

std::string grid(const std::vector<double>& values)
{
    std::ostringstream text;
    text.precision(8);
    for (std::size_t i = 0; i < values.size(); ++i)
        text << (i ? " " : "") << values[i];
    return text.str();
}

bool is_output(const liberty::Pin& pin)
{
    return pin.direction == "output" || pin.direction == "inout";
}

}

CellListing list_cells(const liberty::Library& library, const kit::Netlist& netlist,
                       const std::vector<std::string>& requested, const std::vector<std::string>& supplies)
{
    std::vector<const liberty::Cell*> chosen;
    CellListing listing;
    const std::string liberty_name = library.source.string();
    if (requested.empty()) {
        for (const auto& cell : library.cells)
            if (cell.sequential())
                chosen.push_back(&cell);
    } else {
        for (const auto& name : requested) {
            const auto* cell = library.cell(name);
            if (cell == nullptr)
                listing.failures.push_back("cell " + name + " is not in " + liberty_name);
            else if (!cell->sequential())
                listing.failures.push_back("cell " + name + " has no ff or latch group in " + liberty_name);
            else
                chosen.push_back(cell);
        }
    }

    for (const auto* cell : chosen) {
        CellEntry entry;
        entry.cell = cell;
        for (const auto& pin : cell->pins)
            if (pin.direction != "internal")
                entry.expected_ports.push_back(pin.name);
        entry.expected_ports.insert(entry.expected_ports.end(), supplies.begin(), supplies.end());
        entry.subcircuit = netlist.find(cell->name);
        if (entry.subcircuit != nullptr)
            entry.ports = kit::compare_ports(*entry.subcircuit, entry.expected_ports);

        if (!requested.empty() && entry.subcircuit == nullptr)
            listing.failures.push_back("cell " + cell->name + " has no .subckt in " + netlist.source.string());
        else if (!requested.empty() && !entry.ports.agree())
            listing.failures.push_back("the ports of .subckt " + cell->name + " in " + netlist.source.string()
                                       + " are not the Liberty pins and " + joined(supplies, " and "));
        listing.entries.push_back(std::move(entry));
    }
    return listing;
}

std::string cell_listing_text(const CellListing& listing, bool tables)
{
    std::ostringstream text;
    for (const auto& entry : listing.entries) {
        const auto& cell = *entry.cell;
        text << "cell " << cell.name << "\n";
        for (const auto& state : cell.state_groups) {
            text << "  " << state.type << " (" << joined(state.variables, ", ") << ")";
            std::vector<std::string> pairs;
            for (const auto& [name, value] : state.attributes)
                pairs.push_back(name + " \"" + value + "\"");
            text << " " << joined(pairs, ", ") << "\n";
        }

        if (entry.subcircuit == nullptr) {
            text << "  netlist: no .subckt " << cell.name << "\n";
        } else {
            text << "  netlist: line " << entry.subcircuit->line << ", ports "
                 << (entry.ports.agree() ? "agree" : "differ");
            if (!entry.ports.missing.empty())
                text << ", not in the netlist: " << joined(entry.ports.missing, " ");
            if (!entry.ports.extra.empty())
                text << ", not in the Liberty: " << joined(entry.ports.extra, " ");
            text << "\n  port order: " << joined(entry.subcircuit->ports, " ") << "\n";
        }

        for (const auto& pin : cell.pins) {
            if (!is_output(pin))
                continue;
            text << "  output " << pin.name << " function \"" << pin.function << "\"\n";
            for (const auto& timing : pin.timings) {
                text << "    arc " << or_dash(timing.related_pin) << " " << or_dash(timing.timing_type) << " "
                     << or_dash(timing.timing_sense);
                if (!timing.when.empty())
                    text << " when \"" << timing.when << "\"";
                text << "\n";
                if (!tables)
                    continue;
                for (const auto& [type, table] : timing.tables) {
                    text << "      " << type << " (" << table.template_name << ")";
                    for (std::size_t d = 0; d < table.axes.size(); ++d)
                        text << " index_" << d + 1 << " " << table.axes[d].variable << ": "
                             << grid(table.axes[d].values) << (d + 1 < table.axes.size() ? ";" : "");
                    text << "\n";
                }
            }
        }
    }
    return text.str();
}

}
