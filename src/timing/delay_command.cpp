#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "liberty/grid.h"
#include "timing/characterise.h"
#include "timing/delay.h"

#include <cstdio>
#include <string>
#include <vector>

namespace ec {

int runDelay(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "cell", "arc", "edge", "slew", "c1", "r", "c2", "side", "pending", "calibration"},
                    {"bare", "allow-unmet"});
    std::string cornerName = options.text("corner", defaultCorner().name);
    std::string cellName = options.text("cell");
    auto pins = split(options.text("arc"), ':');
    if (pins.size() != 2)
        throw Error("--arc takes INPUT:OUTPUT, for example A:Y");
    std::string edgeName = options.text("edge");
    if (edgeName != "rise" && edgeName != "fall")
        throw Error("--edge takes rise or fall (the output edge)");
    timing::Edge edge = edgeName == "rise" ? timing::Edge::Rise : timing::Edge::Fall;
    std::map<std::string, bool> side = timing::parseSideState(options.text("side", "-"));
    timing::ArcPoint point;
    point.slew = options.number("slew");
    point.load = {options.number("c1"), options.number("r", 0.0), options.number("c2", 0.0)};

    // A cell that the pending list leaves out at this corner is computed only on request.
    std::string pendingPath = options.text("pending", "signoff/pending");
    timing::requireBuilt(cellName, pendingPath);
    findCorner(cornerName);
    auto unmet = timing::unmetRows(report::parsePending(readFile(pendingPath), pendingPath), cellName, cornerName);
    if (!unmet.empty() && !options.has("allow-unmet")) {
        std::string rows;
        for (const report::PendingRow& row : unmet)
            rows += (rows.empty() ? "" : "; ") + timing::quoteRow(pendingPath, row);
        throw Error(cellName + " is not signed off at " + cornerName + ": " + rows +
                    " (--allow-unmet computes it anyway)");
    }

    timing::CornerData data = timing::loadCorner(cornerName);
    cell::CellAnalysis analysis = timing::loadCell(cellName);
    const cell::Arc& chosen = timing::findArc(analysis, pins[0], pins[1], edge, side);

    // The bare closed form takes the measured rest levels but not the factors
    std::string key = timing::transitionKey(cellName, chosen);
    std::string calibrationPath = options.text("calibration", timing::calibrationPath(cornerName));
    auto rows = timing::loadCalibration(calibrationPath, data);
    auto row = rows.find(key);
    if (row == rows.end())
        throw Error("no calibration for " + key + " in " + calibrationPath);
    timing::Factors factors = options.has("bare") ? timing::Factors() : row->second.factors;

    cell::SwitchingPair pair = cell::switchingPair(analysis, chosen, data.kinds, data.model.unequal, data.corner.vdd);
    timing::applyRestLevels(pair, chosen, row->second.rest, calibrationPath + " " + key);
    timing::ArcTiming timing = timing::evaluateArc(pair, chosen, factors, point, data);
    liberty::GridSpec grid = liberty::GridSpec::forDrive(timing::driveMultiple(pair));
    for (const std::string& warning : timing::rangeWarnings(point.slew, point.load.c1 + point.load.c2, grid))
        std::fprintf(stderr, "extractcalc delay: warning: %s\n", warning.c_str());

    for (const report::PendingRow& row : unmet)
        std::printf("not signed off: %s at %s, %s\n", cellName.c_str(), cornerName.c_str(),
                    timing::quoteRow(pendingPath, row).c_str());
    std::printf("%s at %s, slew %.4g ps, C1 %.4g fF, R %.4g ohm, C2 %.4g fF%s\n", key.c_str(),
                cornerName.c_str(), point.slew * 1e12, point.load.c1 * 1e15, point.load.r,
                point.load.c2 * 1e15, options.has("bare") ? ", bare closed form" : "");
    std::printf("%-14s %12s %12s\n", "node", "delay_ps", "slew_ps");
    std::printf("%-14s %12.3f %12.3f\n", "driving", timing.delayDriving * 1e12, timing.slewDriving * 1e12);
    std::printf("%-14s %12.3f %12.3f\n", "far", timing.delayFar * 1e12, timing.slewFar * 1e12);
    return 0;
}

}  // namespace ec
