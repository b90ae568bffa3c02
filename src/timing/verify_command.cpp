#include "cell/netlist.h"
#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "parasitics/moments.h"
#include "parasitics/rc_network.h"
#include "parasitics/spef.h"
#include "report/unmet.h"
#include "spice/runner.h"
#include "timing/characterise.h"
#include "timing/unseen.h"
#include "timing/verify.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace ec {

namespace {

// The literal block of subcircuit `name` in an element file, and its loads read back for the
// reference deck's time step and length.
std::string elementBlock(const std::string& text, const std::string& name, const std::string& path,
                         timing::PiLoad& load)
{
    size_t start = text.find(".subckt " + name + " ");
    if (start == std::string::npos)
        throw Error(path + ": no subcircuit " + name);
    size_t end = text.find(".ends", start);
    if (end == std::string::npos)
        throw Error(path + ": subcircuit " + name + " has no .ends");
    std::string block = text.substr(start, end + 5 - start);
    load = {};
    for (const std::string& line : split(block, '\n')) {
        std::vector<std::string> fields = splitWhitespace(line);
        if (fields.size() != 4 || fields[0] == ".subckt")
            continue;
        double value = parseNumber(fields[3], path + " " + name);
        if (fields[0] == "c1")
            load.c1 = value;
        else if (fields[0] == "r1")
            load.r = value;
        else if (fields[0] == "c2")
            load.c2 = value;
    }
    return block;
}

struct Transition {
    cell::Arc arc;
    std::string key;
    cell::SwitchingPair pair;
    timing::ArcSetup reference;
    std::vector<timing::UnseenEntry> entries;
};

}  // namespace

// The unseen gate: every unseen point of the built cells, by the calculator with the load read
// from its SPEF and by ngspice on the kit's own netlist with the load's literal elements.
int runVerify(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "cells", "workers", "set", "pending", "transitions", "calibration"},
                    {"sample", "strict"});
    std::string cornerName = options.text("corner", defaultCorner().name);
    std::string set = options.text("set", "tests/cases/unseen");
    bool subset = options.has("cells") || options.has("transitions") || options.has("set");
    std::string pendingPath = options.text("pending", "signoff/pending");
    std::vector<std::string> cellNames = timing::cellList(options.text("cells", ""), pendingPath);
    timing::CornerData data = timing::loadCorner(cornerName);
    std::string calibrationPath = options.text("calibration", timing::calibrationPath(cornerName));
    auto calibration = timing::loadCalibration(calibrationPath, data);
    std::string listPath = set + "/points.txt";
    std::vector<timing::UnseenEntry> list = timing::parseUnseenList(readFile(listPath), listPath);

    // Rows of signoff/pending that name transitions of a cell at this corner are rerun whatever
    // the sample, so a row clears only on the points it failed on.
    auto pending = report::parsePending(readFile(pendingPath), pendingPath);
    auto named = [&](const std::string& cellName, const std::string& key) {
        return timing::pendingNames(pending, cellName, cornerName, key);
    };

    // A transition with filed points is run whatever the sample, because each was filed on a miss.
    std::vector<std::string> filed;
    if (options.has("sample")) {
        std::string filedPath = set + "/filed.txt";
        filed = timing::filedTransitions(timing::parseFiledPoints(readFile(filedPath), filedPath));
    }

    std::string kitNetlist = cell::kitStdcellPath("spice/sg13g2_stdcell.spice");
    std::map<std::string, std::vector<Transition>> cells;
    std::vector<spice::Deck> decks;
    struct Job {
        std::string cell;
        size_t transition;
        size_t entry;
        timing::ArcPoint model;
        timing::Factors factors;
    };
    std::map<std::string, parasitics::Spef> spefs;
    std::vector<Job> jobs;
    for (const std::string& cellName : cellNames) {
        cell::CellAnalysis analysis = timing::loadCell(cellName);
        cell::CellAnalysis kit = cell::analyzeCell(cell::readSubcircuit(kitNetlist, cellName));
        std::vector<Transition> transitions;
        std::vector<std::string> opening;
        for (const cell::Arc& arc : analysis.arcs) {
            Transition transition{arc, timing::transitionKey(cellName, arc),
                                  cell::switchingPair(analysis, arc, data.kinds, data.model.unequal, data.corner.vdd),
                                  timing::arcSetup(kit, arc, data), {}};
            for (const timing::UnseenEntry& entry : list)
                if (entry.transition == transition.key)
                    transition.entries.push_back(entry);
            if (transition.entries.empty())
                throw Error(listPath + ": no unseen points for " + transition.key + "; extractcalc unseen writes them");
            opening.push_back(timing::openingKind(transition.pair, arc));
            transitions.push_back(transition);
        }
        if (options.has("transitions")) {
            std::vector<std::string> wanted = timing::splitTransitionKeys(options.text("transitions"));
            std::vector<Transition> chosen;
            for (const Transition& transition : transitions)
                if (std::find(wanted.begin(), wanted.end(), transition.key) != wanted.end())
                    chosen.push_back(transition);
            if (chosen.empty())
                throw Error("--transitions names no transition of " + cellName);
            transitions = chosen;
        } else if (options.has("sample")) {
            std::vector<std::string> keys;
            for (const Transition& transition : transitions)
                keys.push_back(transition.key);
            std::vector<Transition> chosen;
            for (size_t i : timing::gateSample(keys, opening, filed,
                                               [&](const std::string& key) { return named(cellName, key); }))
                chosen.push_back(transitions[i]);
            transitions = chosen;
        }
        for (size_t t = 0; t < transitions.size(); ++t) {
            auto row = calibration.find(transitions[t].key);
            if (row == calibration.end())
                throw Error("no calibration for " + transitions[t].key + " in " + calibrationPath);
            timing::applyRestLevels(transitions[t].pair, transitions[t].arc, row->second.rest,
                                    calibrationPath + " " + transitions[t].key);
            std::string stem = set + "/" + timing::transitionFileStem(transitions[t].key);
            std::string elements = readFile(stem + ".sp");
            std::string spefPath = stem + ".spef";
            if (!spefs.count(spefPath))
                spefs[spefPath] = parasitics::readSpef(spefPath);
            for (size_t e = 0; e < transitions[t].entries.size(); ++e) {
                const timing::UnseenEntry& entry = transitions[t].entries[e];
                timing::PiLoad literal;
                std::string block = elementBlock(elements, "load_" + entry.id, stem + ".sp", literal);
                if ((literal.r > 0.0) != entry.pi)
                    throw Error(listPath + ":" + std::to_string(entry.line) + ": " + entry.id +
                                " is listed as " + (entry.pi ? "a π" : "lumped") + " but its elements say otherwise");

                // The calculator reads the load from the transition's SPEF, through the network and its π.
                const parasitics::Net& net = spefs[spefPath].net(entry.id);
                parasitics::NetMoments moments = parasitics::computeMoments(parasitics::buildNetwork(net));
                timing::ArcPoint model{entry.slew, parasitics::piModel(moments.admittance, spefPath + " net " + entry.id)};

                timing::ArcPoint point{entry.slew, literal};
                decks.push_back(timing::referenceDeck(transitions[t].reference, point, block, "load_" + entry.id,
                                                      "unseen_" + timing::transitionFileStem(transitions[t].key) +
                                                          "_" + entry.id + "_" + cornerName));
                jobs.push_back({cellName, t, e, model, row->second.factors});
            }
        }
        cells[cellName] = transitions;
    }

    spice::RunnerOptions runnerOptions;
    runnerOptions.workers = options.integer("workers", 0);
    spice::Runner runner(runnerOptions);
    std::vector<spice::DeckResult> results = runner.run(decks);
    std::string failed;
    for (const spice::DeckResult& result : results)
        if (!result.ok)
            failed += "\n  " + result.error;
    if (!failed.empty())
        throw Error("unseen gate at " + cornerName + ": reference decks failed:" + failed);

    // the calculator at every point, on the workers
    std::vector<timing::ArcTiming> models(jobs.size());
    std::vector<std::function<void()>> work;
    for (size_t j = 0; j < jobs.size(); ++j)
        work.push_back([&, j] {
            const Transition& transition = cells[jobs[j].cell][jobs[j].transition];
            models[j] = timing::evaluateArc(transition.pair, transition.arc, jobs[j].factors, jobs[j].model, data);
        });
    runner.runJobs(work);

    std::map<std::string, std::vector<timing::PointResult>> byTransition;
    for (size_t j = 0; j < jobs.size(); ++j) {
        const Job& job = jobs[j];
        const Transition& transition = cells[job.cell][job.transition];
        const timing::UnseenEntry& entry = transition.entries[job.entry];
        const timing::ArcTiming& model = models[j];
        std::vector<std::vector<size_t>> index = {{0}};
        timing::ArcMeasurement measured =
            timing::arcMeasurements({decks[j]}, {results[j]}, index, 1, data.thresholds).front();

        timing::PointResult result;
        result.transition = transition.key;
        result.id = entry.id;
        result.pi = entry.pi;
        result.slew = entry.slew;
        std::string what = transition.key + " " + entry.id;
        result.figures[0] = timing::compareFigure(model.delayDriving, measured.delayDriving, what);
        result.figures[1] = timing::compareFigure(model.slewDriving, measured.slewDriving, what);
        if (entry.pi) {
            if (!measured.hasFar)
                throw Error(what + ": the reference deck measured no far node");
            result.figures[2] = timing::compareFigure(model.delayFar, measured.delayFar, what);
            result.figures[3] = timing::compareFigure(model.slewFar, measured.slewFar, what);
        }
        byTransition[transition.key].push_back(result);
    }

    // Report and outcomes
    std::ostringstream report;
    report << "Unseen points at " << cornerName << ": the calculator against ngspice on the kit's netlist\n"
           << "Allowance 5% or 2 ps, whichever is larger; the ratios below are errors over it.\n\n";
    std::vector<report::Outcome> outcomes;
    double worstDelayPercent = 0.0;
    int misses = 0;
    char line[512];
    for (const auto& [cellName, transitions] : cells) {
        std::string reason;
        double cellWorst = 0.0;
        for (const Transition& transition : transitions) {
            const std::vector<timing::PointResult>& points = byTransition[transition.key];
            report << transition.key << "  (" << points.size() << " points)\n";
            bool anyPi = std::any_of(points.begin(), points.end(), [](const timing::PointResult& p) { return p.pi; });
            for (int figure = 0; figure < timing::kFigureCount; ++figure) {
                if (figure >= 2 && !anyPi) {
                    report << "  " << timing::kFigureNames[figure] << ": no π point in the set\n";
                    continue;
                }
                report << "  " << timing::kFigureNames[figure] << "\n" << timing::figureHistogram(points, figure);
                const timing::PointResult& at = timing::worstPointOf(points, figure);
                const timing::FigureError& error = at.figures[figure];
                std::snprintf(line, sizeof line, "    worst %s: %.2f ps against %.2f ps, %+.2f%%, %.2f of the allowance\n",
                              at.id.c_str(), error.model * 1e12, error.reference * 1e12, error.percent, error.ratio);
                report << line;
            }
            const timing::PointResult& worst = timing::worstPoint(points);
            const timing::FigureError& figure = worst.figures[worst.worstFigure()];
            std::snprintf(line, sizeof line,
                          "  worst: %s at %s (slew %.1f ps): %.2f ps against %.2f ps, %+.2f%%, %.2f of the allowance\n\n",
                          timing::kFigureNames[worst.worstFigure()], worst.id.c_str(), worst.slew * 1e12,
                          figure.model * 1e12, figure.reference * 1e12, figure.percent, figure.ratio);
            report << line;
            for (const timing::PointResult& point : points)
                worstDelayPercent = std::max(worstDelayPercent, std::fabs(point.figures[0].percent));
            if (figure.ratio > cellWorst) {
                cellWorst = figure.ratio;
                std::snprintf(line, sizeof line, "unseen gate worst %s %s %s %+.2f%% (%.2f of the allowance)",
                              transition.key.c_str(), worst.id.c_str(), timing::kFigureNames[worst.worstFigure()],
                              figure.percent, figure.ratio);
                reason = line;
            }
        }
        bool met = cellWorst <= 1.0;
        misses += met ? 0 : 1;
        outcomes.push_back({"extractcalc:liberty:" + cellName + "/" + cornerName + "/present", met, met ? "" : reason});
        if (!met)
            std::printf("unmet %s/%s %s\n", cellName.c_str(), cornerName.c_str(), reason.c_str());
    }
    std::snprintf(line, sizeof line,
                  "The paper's abstract claims a gate-delay error below 8%% against SPICE. Our worst driving-point "
                  "delay error here is %.2f%%, a comparison and not a bound.\n",
                  worstDelayPercent);
    report << line;
    std::string reportPath = "build/reports/verify_" + cornerName + ".txt";
    std::string outcomePath = "build/reports/unmet_verify_" + cornerName + ".txt";
    if (subset) {
        reportPath = timing::subsetPath(reportPath);
        outcomePath = timing::subsetPath(outcomePath);
    }
    writeFileAtomic(reportPath, report.str());
    writeFileAtomic(outcomePath, report::formatOutcomes(outcomes));
    std::printf("wrote %s\n", reportPath.c_str());
    if (misses && options.has("strict"))
        throw Error("unseen gate: " + std::to_string(misses) + " cells miss at " + cornerName);
    return 0;
}

}  // namespace ec
