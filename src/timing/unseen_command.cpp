#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "timing/characterise.h"
#include "timing/unseen.h"

#include <cstdio>
#include <set>
#include <string>
#include <vector>

namespace ec {

// Writes the unseen set of the built cells: a list of points, and for each transition a SPEF of
// its loads in kOhm and the same loads as literal element lines in ohms. The points filed in the
// set's filed.txt follow each transition's drawn points.
int runUnseen(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "cells", "out", "filed"});
    std::string cornerName = options.text("corner", defaultCorner().name);
    std::string out = options.text("out", "tests/cases/unseen");
    std::string filedPath = options.text("filed", out + "/filed.txt");
    std::vector<timing::FiledPoint> filed = timing::parseFiledPoints(readFile(filedPath), filedPath);
    std::vector<std::string> cellNames = timing::cellList(options.text("cells", ""));
    timing::CornerData data = timing::loadCorner(cornerName);

    std::string generator = "extractcalc unseen";
    for (const std::string& arg : args)
        generator += " " + arg;
    makeDirectories(out);
    std::set<std::string> keys;
    for (const std::string& cellName : cellNames)
        for (const cell::Arc& arc : timing::loadCell(cellName).arcs)
            keys.insert(timing::transitionKey(cellName, arc));
    for (const timing::FiledPoint& entry : filed)
        if (!keys.count(entry.transition))
            throw Error(entry.where + ": " + entry.transition + " is no transition of the cells written");

    std::vector<timing::UnseenEntry> entries;
    for (const std::string& cellName : cellNames) {
        cell::CellAnalysis analysis = timing::loadCell(cellName);
        for (const cell::Arc& arc : analysis.arcs) {
            std::string key = timing::transitionKey(cellName, arc);
            cell::SwitchingPair pair =
                cell::switchingPair(analysis, arc, data.kinds, data.model.unequal, data.corner.vdd);
            std::vector<timing::ArcPoint> points = timing::transitionUnseenPoints(key, timing::driveMultiple(pair), filed);
            std::string stem = out + "/" + timing::transitionFileStem(key);
            writeFileAtomic(stem + ".spef", timing::unseenSpef(key, arc.output, points));
            writeFileAtomic(stem + ".sp", timing::unseenElements(key, points));
            for (size_t i = 0; i < points.size(); ++i)
                entries.push_back({key, timing::pointId(i), points[i].slew, points[i].load.r > 0.0, 0});
            std::printf("wrote %s.spef and %s.sp\n", stem.c_str(), stem.c_str());
        }
    }
    writeFileAtomic(out + "/points.txt", timing::formatUnseenList(entries, generator));
    std::printf("wrote %s/points.txt (%zu points)\n", out.c_str(), entries.size());
    return 0;
}

}  // namespace ec
