#include "cell/unequal_stack.h"

#include "cell/stage.h"
#include "core/error.h"
#include "device/extract.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <mutex>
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

// |Vgs| and |Vds| steps of the extraction's grid, to 1.1 VDD
int gridCount(double vdd)
{
    return static_cast<int>(std::floor(1.1 * vdd / device::kSweepStep + 1e-9)) + 1;
}

std::string cacheKey(const UnequalStack& stack, const device::CurrentLaw& single,
                     const device::CurrentLaw& railStack, double vdd)
{
    std::string key;
    char number[32];
    auto add = [&](double value) {
        std::snprintf(number, sizeof number, "%.17g ", value);
        key += number;
    };
    for (const device::CurrentLaw* law : {&single, &railStack}) {
        Eigen::VectorXd parameters = device::lawParameters(*law);
        for (Eigen::Index i = 0; i < parameters.size(); ++i)
            add(parameters[i]);
    }
    for (const device::Geometry* geometry : {&stack.lower, &stack.upper}) {
        add(geometry->width);
        add(geometry->length);
        add(geometry->fingers);
    }
    add(stack.position);
    add(static_cast<int>(stack.type));
    add(vdd);
    return key;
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

double seriesCurrent(const device::SizedLaw& lower, const device::SizedLaw& upper, double body,
                     double lowerDrive, double upperDrive, double across)
{
    if (!(across > 0.0))
        return 0.0;
    return lower.current(lowerDrive, seriesLevel(lower, upper, body, lowerDrive, upperDrive, across, 1e-9 * across));
}

std::vector<device::IvPoint> unequalStackPoints(const UnequalStack& stack, const device::CurrentLaw& single,
                                                double body, double vdd)
{
    device::SizedLaw lower = single.at(stack.lower), upper = single.at(stack.upper);
    auto current = [&](double gate, double drain) {
        return seriesCurrent(lower, upper, body, stack.position == 1 ? gate : vdd, stack.position == 2 ? gate : vdd,
                             drain);
    };
    double ion = current(vdd, vdd);
    int count = gridCount(vdd);
    std::vector<device::IvPoint> points;
    for (int gate = 0; gate < count; gate += 2)
        for (int drain = 0; drain < count; drain += 2) {
            double vgs = gate * device::kSweepStep, vds = drain * device::kSweepStep;
            points.push_back({stack.switching(), vgs, vds, current(vgs, vds), ion});
        }
    return points;
}

UnequalLaw unequalStackLaw(const UnequalStack& stack, const device::CurrentLaw& single,
                           const device::CurrentLaw& railStack, double vdd)
{
    static std::mutex guard;
    static std::map<std::string, UnequalLaw> fitted;
    std::string key = cacheKey(stack, single, railStack, vdd);
    std::lock_guard<std::mutex> lock(guard);
    auto found = fitted.find(key);
    if (found != fitted.end())
        return found->second;

    UnequalLaw result;
    const device::Geometry& switching = stack.switching();
    result.body = bodyCoefficient(single.at(switching), single.at(switching), railStack.at(switching), vdd);
    result.law = device::fitLaw(unequalStackPoints(stack, single, result.body, vdd), vdd).law;

    // against the series solution on every step, from Vth - 0.1 V up as in the playback
    device::SizedLaw lower = single.at(stack.lower), upper = single.at(stack.upper);
    device::SizedLaw law = result.law.at(switching);
    auto target = [&](double gate, double drain) {
        return seriesCurrent(lower, upper, result.body, stack.position == 1 ? gate : vdd,
                             stack.position == 2 ? gate : vdd, drain);
    };
    double ion = target(vdd, vdd);
    int count = gridCount(vdd);
    for (int gate = 0; gate < count; ++gate)
        for (int drain = 0; drain < count; ++drain) {
            double vgs = gate * device::kSweepStep, vds = drain * device::kSweepStep;
            if (vgs < law.threshold(vds) - 0.1)
                continue;
            double ratio = device::boundRatio(law.current(vgs, vds), target(vgs, vds), ion);
            if (ratio > result.targetWorst) {
                char where[64];
                std::snprintf(where, sizeof where, "vgs=%.2f vds=%.2f", vgs, vds);
                result.targetWorst = ratio;
                result.targetWhere = where;
            }
        }
    fitted[key] = result;
    return result;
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
