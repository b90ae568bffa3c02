#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "spice/runner.h"
#include "timing/characterise.h"

#include <cstdio>
#include <string>
#include <vector>

namespace ec {

namespace {

constexpr std::uint32_t kTrainingSeed = 20260101u;

int checkCalibration(const std::string& corner)
{
    auto rows = timing::readCalibration(timing::calibrationPath(corner));
    int bound = 0;
    for (const auto& [key, row] : rows) {
        if (row.onBound.empty())
            continue;
        std::string names;
        for (const std::string& name : row.onBound)
            names += (names.empty() ? "" : ",") + name;
        std::printf("calibration bound: %s ended on %s (kdrive %.4g km %.4g kout %.4g dvth %.4g)\n",
                    key.c_str(), names.c_str(), row.factors.kdrive, row.factors.km, row.factors.kout,
                    row.factors.dvth);
        ++bound;
    }
    if (bound)
        throw Error("calibration bound: " + std::to_string(bound) + " of " + std::to_string(rows.size()) +
                    " transitions ended on a bound at " + corner);
    std::printf("calibration check: %zu transitions at %s, none on a bound\n", rows.size(), corner.c_str());
    return 0;
}

}  // namespace

int runCalibrate(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "cells", "workers"}, {"check"});
    std::string cornerName = options.text("corner", defaultCorner().name);
    if (options.has("check"))
        return checkCalibration(cornerName);

    timing::CornerData data = timing::loadCorner(cornerName);
    spice::RunnerOptions runnerOptions;
    runnerOptions.workers = options.integer("workers", 0);
    spice::Runner runner(runnerOptions);

    // One batch of decks for every transition, so the workers stay busy.
    struct Job {
        cell::CellAnalysis cell;
        cell::Arc arc;
        cell::SwitchingPair pair;
        std::vector<timing::ArcPoint> points;
        std::vector<spice::Deck> decks;
        std::vector<std::vector<size_t>> index;
        size_t firstDeck = 0;
    };
    std::vector<Job> jobs;
    std::vector<spice::Deck> decks;
    for (const std::string& cellName : timing::cellList(options.text("cells", ""))) {
        cell::CellAnalysis analysis = timing::loadCell(cellName);
        for (const cell::Arc& arc : analysis.arcs) {
            Job job{analysis, arc, cell::switchingPair(analysis, arc, data.kinds, data.corner.vdd), {}, {}, {}, 0};
            job.points = timing::trainingPoints(timing::driveMultiple(job.pair), kTrainingSeed);
            job.decks = timing::arcDecks(timing::arcSetup(analysis, arc, data), job.points, job.index);
            job.firstDeck = decks.size();
            decks.insert(decks.end(), job.decks.begin(), job.decks.end());
            jobs.push_back(std::move(job));
        }
    }
    std::vector<spice::DeckResult> results = runner.run(decks);

    std::vector<timing::CalibrationRow> rows;
    int failed = 0;
    for (const Job& job : jobs) {
        std::string key = timing::transitionKey(job.cell.netlist.name, job.arc);
        std::vector<spice::DeckResult> own(results.begin() + job.firstDeck,
                                           results.begin() + job.firstDeck + job.decks.size());
        std::vector<timing::ArcMeasurement> measured;
        try {
            measured = timing::arcMeasurements(job.decks, own, job.index, job.points.size(), data.thresholds);
        } catch (const Error& error) {
            std::fprintf(stderr, "failed: %s: %s\n", key.c_str(), error.what());
            ++failed;
            continue;
        }
        auto model = [&](const timing::Factors& factors, const timing::ArcPoint& point) {
            return timing::evaluateArc(job.pair, job.arc, factors, point, data);
        };
        timing::CalibrationFit fit = timing::fitFactors(model, job.points, measured);
        timing::CalibrationRow row{key, fit.factors, fit.onBound, fit.worstErrorPercent};
        std::printf("%s kdrive %.4f km %.4f kout %.4f dvth %+.4f worst %.2f%%%s\n", key.c_str(),
                    fit.factors.kdrive, fit.factors.km, fit.factors.kout, fit.factors.dvth,
                    fit.worstErrorPercent, fit.onBound.empty() ? "" : "  (ended on a bound)");
        rows.push_back(row);
    }
    if (failed)
        throw Error(std::to_string(failed) + " transitions have failed decks; no calibration written");
    std::string command = "extractcalc calibrate --corner " + cornerName;
    timing::writeCalibration(timing::calibrationPath(cornerName), cornerName, rows, command);
    std::printf("wrote %s\n", timing::calibrationPath(cornerName).c_str());
    return 0;
}

}  // namespace ec
