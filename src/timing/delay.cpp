#include "timing/delay.h"

#include "core/error.h"
#include "core/text.h"
#include "timing/calibrate.h"

#include <cmath>
#include <cstdio>
#include <set>

namespace ec::timing {

namespace {

// "2.6 ns", "0.5 fF"
std::string withPrefix(double value, const char* unit)
{
    static const std::pair<double, const char*> prefixes[] = {{1e-15, "f"}, {1e-12, "p"}, {1e-9, "n"},
                                                              {1e-6, "u"},  {1e-3, "m"},  {1.0, ""}};
    std::pair<double, const char*> chosen = prefixes[0];
    for (const auto& prefix : prefixes)
        if (std::fabs(value) >= prefix.first)
            chosen = prefix;
    char text[64];
    std::snprintf(text, sizeof text, "%.4g %s%s", value / chosen.first, chosen.second, unit);
    return text;
}

std::string rangeWarning(const std::string& what, double value, double low, double high, const char* unit)
{
    std::string range = "the tables' range of " + withPrefix(low, unit) + " to " + withPrefix(high, unit);
    char factor[64] = "";
    if (value > high)
        std::snprintf(factor, sizeof factor, "%.4g", value / high);
    else if (value > 0.0)
        std::snprintf(factor, sizeof factor, "%.4g", low / value);
    std::string side = value > high ? "above " : "below ";
    return what + " " + withPrefix(value, unit) + " lies " + side + range +
           (*factor ? std::string(", by a factor of ") + factor : std::string()) + ", so the result is extrapolated";
}

}  // namespace

std::map<std::string, bool> parseSideState(const std::string& text)
{
    std::map<std::string, bool> state;
    if (trim(text) == "-" || trim(text) == "none")
        return state;
    if (trim(text).empty())
        throw Error("empty side state, expected PIN=0 or PIN=1 pairs, or - for none");
    for (const std::string& item : split(text, ',')) {
        auto parts = split(trim(item), '=');
        if (parts.size() != 2 || parts[0].empty() || (parts[1] != "0" && parts[1] != "1"))
            throw Error("bad side state '" + item + "', expected PIN=0 or PIN=1");
        if (!state.emplace(parts[0], parts[1] == "1").second)
            throw Error("side pin " + parts[0] + " is given twice in '" + text + "'");
    }
    return state;
}

std::string formatSideState(const std::map<std::string, bool>& state)
{
    std::string text;
    for (const auto& [pin, high] : state)
        text += (text.empty() ? "" : ",") + pin + "=" + (high ? "1" : "0");
    return text.empty() ? "-" : text;
}

const cell::Arc& findArc(const cell::CellAnalysis& cell, const std::string& input, const std::string& output,
                         Edge edge, const std::map<std::string, bool>& side)
{
    std::string edgeName = edge == Edge::Rise ? "rise" : "fall";
    std::string states;
    std::set<std::string> pairs;
    std::vector<std::string> arcs;
    for (const cell::Arc& arc : cell.arcs) {
        std::string pins = arc.input + ":" + arc.output;
        if (pairs.insert(pins).second)
            arcs.push_back(pins);
        if (arc.input != input || arc.output != output || arc.outputEdge != edge)
            continue;
        if (arc.sideState == side)
            return arc;
        states += (states.empty() ? "" : "; ") + formatSideState(arc.sideState);
    }

    std::string wanted = input + ":" + output;
    if (!pairs.count(wanted)) {
        std::string list;
        for (const std::string& pins : arcs)
            list += (list.empty() ? "" : ", ") + pins;
        throw Error(cell.netlist.name + " has no arc " + wanted + "; its arcs are " + list);
    }
    if (states.empty())
        throw Error(cell.netlist.name + " has no arc " + wanted + " with a " + edgeName + " at the output");
    throw Error("no arc " + wanted + " " + edgeName + " with side state " + formatSideState(side) + " in " +
                cell.netlist.name + "; its side states for that edge are " + states);
}

std::vector<std::string> rangeWarnings(double slew, double load, const liberty::GridSpec& grid)
{
    std::vector<std::string> warnings;
    if (slew < kMinSlew || slew > kMaxSlew)
        warnings.push_back(rangeWarning("input slew", slew, kMinSlew, kMaxSlew, "s"));
    if (load < grid.loadMin || load > grid.loadMax)
        warnings.push_back(rangeWarning("load C1 + C2", load, grid.loadMin, grid.loadMax, "F"));
    return warnings;
}

std::vector<report::PendingRow> unmetRows(const std::vector<report::PendingRow>& pending, const std::string& cell,
                                          const std::string& corner)
{
    const std::string prefix = "extractcalc:liberty:";
    std::set<std::string> keys = {prefix + cell + "/" + corner + "/present", prefix + cell + "/*/present",
                                  prefix + corner + "/present"};
    std::vector<report::PendingRow> rows;
    for (const report::PendingRow& row : pending)
        if (keys.count(row.key))
            rows.push_back(row);
    return rows;
}

std::string quoteRow(const std::string& pendingPath, const report::PendingRow& row)
{
    return pendingPath + " line " + std::to_string(row.line) + ", " + row.key + "  " + row.reason;
}

}  // namespace ec::timing
