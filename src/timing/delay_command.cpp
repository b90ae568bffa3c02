#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "timing/characterise.h"

#include <cstdio>
#include <string>
#include <vector>

namespace ec {

namespace {

std::map<std::string, bool> parseSideState(const std::string& text)
{
    std::map<std::string, bool> state;
    for (const std::string& item : split(text, ',')) {
        auto parts = split(trim(item), '=');
        if (parts.size() != 2 || (parts[1] != "0" && parts[1] != "1"))
            throw Error("bad side state '" + item + "', expected PIN=0 or PIN=1");
        state[parts[0]] = parts[1] == "1";
    }
    return state;
}

}  // namespace

int runDelay(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "cell", "arc", "edge", "slew", "c1", "r", "c2", "side"}, {"bare"});
    std::string cornerName = options.text("corner", defaultCorner().name);
    std::string cellName = options.text("cell");
    auto pins = split(options.text("arc"), ':');
    if (pins.size() != 2)
        throw Error("--arc takes INPUT:OUTPUT, for example A:Y");
    std::string edgeName = options.text("edge");
    if (edgeName != "rise" && edgeName != "fall")
        throw Error("--edge takes rise or fall (the output edge)");
    timing::Edge edge = edgeName == "rise" ? timing::Edge::Rise : timing::Edge::Fall;
    std::map<std::string, bool> side = options.has("side") ? parseSideState(options.text("side"))
                                                            : std::map<std::string, bool>();

    timing::requireBuilt(cellName, "signoff/pending");
    timing::CornerData data = timing::loadCorner(cornerName);
    cell::CellAnalysis analysis = timing::loadCell(cellName);
    const cell::Arc* chosen = nullptr;
    for (const cell::Arc& arc : analysis.arcs)
        if (arc.input == pins[0] && arc.output == pins[1] && arc.outputEdge == edge && arc.sideState == side)
            chosen = &arc;
    if (!chosen)
        throw Error("no arc " + options.text("arc") + " " + edgeName + " with that side state in " + cellName);

    timing::Factors factors;
    std::string key = timing::transitionKey(cellName, *chosen);
    if (!options.has("bare")) {
        auto rows = timing::readCalibration(timing::calibrationPath(cornerName));
        auto row = rows.find(key);
        if (row == rows.end())
            throw Error("no calibration for " + key + " (use --bare for the uncalibrated closed form)");
        factors = row->second.factors;
    }

    timing::ArcPoint point;
    point.slew = options.number("slew");
    point.load = {options.number("c1"), options.number("r", 0.0), options.number("c2", 0.0)};
    cell::SwitchingPair pair = cell::switchingPair(analysis, *chosen, data.kinds, data.corner.vdd);
    timing::ArcTiming timing = timing::evaluateArc(pair, *chosen, factors, point, data);

    std::printf("%s at %s, slew %.4g ps, C1 %.4g fF, R %.4g ohm, C2 %.4g fF%s\n", key.c_str(),
                cornerName.c_str(), point.slew * 1e12, point.load.c1 * 1e15, point.load.r,
                point.load.c2 * 1e15, options.has("bare") ? ", bare closed form" : "");
    std::printf("%-14s %12s %12s\n", "node", "delay_ps", "slew_ps");
    std::printf("%-14s %12.3f %12.3f\n", "driving", timing.delayDriving * 1e12, timing.slewDriving * 1e12);
    std::printf("%-14s %12.3f %12.3f\n", "far", timing.delayFar * 1e12, timing.slewFar * 1e12);
    return 0;
}

}  // namespace ec
