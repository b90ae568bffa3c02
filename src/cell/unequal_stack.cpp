#include "cell/unequal_stack.h"

#include "core/error.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

namespace ec::cell {

namespace {

std::string levelText(const device::Geometry& geometry)
{
    char text[96];
    std::snprintf(text, sizeof text, "w=%.2fu/%d l=%.2fu", geometry.width * 1e6, geometry.fingers,
                  geometry.length * 1e6);
    return text;
}

}  // namespace

std::string UnequalStack::text() const
{
    return levelText(lower) + ", " + levelText(upper) + ", switching at " + std::to_string(position);
}

bool levelsDiffer(const device::Geometry& first, const device::Geometry& second)
{
    return std::abs(first.width - second.width) > 0.01 * std::min(first.width, second.width) ||
           first.fingers != second.fingers;
}

std::optional<UnequalStack> unequalStack(const CellAnalysis& cell, const ConductingPath& path,
                                         const std::string& input, const std::string& what)
{
    std::vector<device::Geometry> levels;
    bool differ = false;
    for (const std::vector<size_t>& level : path.levels) {
        levels.push_back(levelGeometry(cell, level, what));
        differ = differ || levelsDiffer(levels.front(), levels.back());
    }
    if (!differ)
        return std::nullopt;

    device::KindName kind = pathKind(cell, path, input, what);
    if (kind.height != 2)
        throw Error(cell.netlist.name + ": the levels of " + what +
                    " differ in width, and only a two-level path of unequal levels has a law");
    if (kind.position == 1)
        throw Error(cell.netlist.name + ": the levels of " + what + " differ in width, and a path that switches " +
                    "at the rail keeps its inner node on equal devices only");
    for (const device::Geometry& level : levels)
        if (std::abs(level.length - levels.front().length) > 1e-12)
            throw Error(cell.netlist.name + ": the levels of " + what + " differ in width and in length");

    UnequalStack stack;
    stack.type = kind.type;
    stack.lower = levels[0];
    stack.upper = levels[1];
    stack.position = kind.position;
    return stack;
}

void requireFittedLevels(const device::UnequalLaw& law, const UnequalStack& stack, const std::string& what,
                         const std::string& where)
{
    UnequalStack fitted = stack;
    fitted.lower = law.lower;
    fitted.upper = law.upper;
    bool sameLength = std::abs(law.lower.length - stack.lower.length) <= 1e-9 * stack.lower.length &&
                      std::abs(law.upper.length - stack.upper.length) <= 1e-9 * stack.upper.length;
    if (levelsDiffer(law.lower, stack.lower) || levelsDiffer(law.upper, stack.upper) || !sameLength)
        throw Error(law.cell + ": " + what + " has the levels " + stack.text() + ", and its law " + law.name() +
                    " in " + where + " was fitted on " + fitted.text() + "; `make models` writes it again");
}

std::vector<UnequalPath> unequalPaths(const CellAnalysis& cell)
{
    std::vector<UnequalPath> paths;
    std::set<std::string> seen;
    for (const Arc& arc : cell.arcs) {
        if (!arc.singleStage)
            continue;
        const Stage& stage = cell.stageOf(arc.output);
        std::map<std::string, bool> high = arc.sideState, low = arc.sideState;
        bool risingInput = arc.inputEdge == timing::Edge::Rise;
        bool risingOutput = arc.outputEdge == timing::Edge::Rise;
        // the input's level while the output is high, and while it is low
        high[arc.input] = risingInput == risingOutput;
        low[arc.input] = risingInput != risingOutput;

        std::string side;
        for (const auto& [pin, value] : arc.sideState)
            side += " " + pin + "=" + (value ? "1" : "0");
        for (bool up : {true, false}) {
            std::string what = std::string(up ? "pull-up" : "pull-down") + " of " + arc.input + " to " + arc.output +
                               (side.empty() ? "" : " with" + side);
            ConductingPath path =
                findConductingPath(cell, stage, up ? cell.supply : cell.ground, up ? high : low, what);
            std::optional<UnequalStack> stack = unequalStack(cell, path, arc.input, what);
            if (!stack)
                continue;
            std::string kind = pathKind(cell, path, arc.input, what).text();
            if (!seen.insert(kind + " " + stack->text()).second)
                continue;
            paths.push_back({cell.netlist.name, what, kind, *stack, path, arc.input});
        }
    }
    return paths;
}

}  // namespace ec::cell
