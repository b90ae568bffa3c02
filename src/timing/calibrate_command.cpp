#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "report/unmet.h"
#include "spice/runner.h"
#include "timing/characterise.h"
#include "timing/unseen.h"

#include <cstdio>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace ec {

namespace {

// Every transition on a bound fails the check, unless signoff/pending leaves its cell out at this
// corner in a row that names the transition.
int checkCalibration(const std::string& corner, const std::string& path, const std::string& pendingPath)
{
    auto rows = timing::loadCalibration(path, timing::loadCorner(corner));
    auto pending = report::parsePending(readFile(pendingPath), pendingPath);
    std::set<std::string> cells;
    for (const auto& [key, row] : rows)
        cells.insert(key.substr(0, key.find('/')));
    int bound = 0, listed = 0;
    for (const std::string& cell : cells)
        for (const std::string& line : timing::boundLines(rows, cell)) {
            std::string key = line.substr(std::string("calibration of ").size());
            key = key.substr(0, key.find(' '));
            if (timing::pendingNames(pending, cell, corner, key)) {
                std::printf("listed in %s: %s\n", pendingPath.c_str(), line.c_str());
                ++listed;
            } else {
                std::printf("calibration bound: %s\n", line.c_str());
                ++bound;
            }
        }
    if (bound)
        throw Error("calibration bound: " + std::to_string(bound) + " of " + std::to_string(rows.size()) +
                    " transitions ended on a bound at " + corner + " with no row of " + pendingPath + " naming them");
    std::printf("calibration check: %zu transitions at %s, %d on a bound and listed\n", rows.size(), corner.c_str(),
                listed);
    return 0;
}

}  // namespace

int runCalibrate(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "cells", "workers", "committed", "pending", "calibration"}, {"check", "sample"});
    std::string cornerName = options.text("corner", defaultCorner().name);
    if (options.has("check"))
        return checkCalibration(cornerName, options.text("calibration", timing::calibrationPath(cornerName)),
                                options.text("pending", "signoff/pending"));
    bool sample = options.has("sample");
    bool subset = options.has("cells");
    std::string outputPath = options.text(
        "calibration", subset ? timing::subsetPath(timing::calibrationPath(cornerName)) : timing::calibrationPath(cornerName));
    std::string reportPath = "build/reports/calibrate_" + cornerName + ".txt";
    if (subset)
        reportPath = timing::subsetPath(reportPath);
    std::string committedPath = options.text("committed", "calibration/" + cornerName + ".cal");
    std::vector<std::string> cellNames =
        timing::cellList(options.text("cells", ""), options.text("pending", "signoff/pending"));

    timing::CornerData data = timing::loadCorner(cornerName);
    std::map<std::string, timing::CalibrationRow> committed;
    if (sample)
        committed = timing::loadCalibration(committedPath, data);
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
        timing::RestNets rest;
        size_t restDeck = 0;
    };
    std::vector<Job> jobs;
    std::vector<spice::Deck> decks;
    for (const std::string& cellName : cellNames) {
        cell::CellAnalysis analysis = timing::loadCell(cellName);
        for (const cell::Arc& arc : analysis.arcs) {
            cell::SwitchingPair pair =
                cell::switchingPair(analysis, arc, data.kinds, data.model.unequal, data.corner.vdd);
            jobs.push_back({analysis, arc, pair, {}, {}, {}, 0, timing::restNets(pair, arc), 0});
        }
    }
    // The sample recalibrates one transition for every kind that opens in some transition.
    if (sample) {
        std::vector<std::string> opening;
        for (const Job& job : jobs)
            opening.push_back(timing::openingKind(job.pair, job.arc));
        std::vector<Job> chosen;
        for (size_t index : timing::sampleTransitions(opening))
            chosen.push_back(jobs[index]);
        jobs = chosen;
    }
    for (Job& job : jobs) {
        timing::ArcSetup setup = timing::arcSetup(job.cell, job.arc, data);
        job.points = timing::trainingPoints(timing::driveMultiple(job.pair), timing::kTrainingSeed);
        job.decks = timing::arcDecks(setup, job.points, job.index);
        job.firstDeck = decks.size();
        decks.insert(decks.end(), job.decks.begin(), job.decks.end());
        if (!job.rest.list().empty()) {
            job.restDeck = decks.size();
            std::string key = timing::transitionKey(job.cell.netlist.name, job.arc);
            decks.push_back(timing::restDeck(setup, job.rest.list(),
                                             "rest_" + timing::transitionFileStem(key) + "_" + cornerName));
        }
    }
    std::vector<spice::DeckResult> results = runner.run(decks);

    // Each stage starts its kept nodes from the levels of the cell's operating point
    std::vector<timing::RestLevels> rest(jobs.size());
    std::vector<std::string> restErrors(jobs.size());
    for (size_t j = 0; j < jobs.size(); ++j) {
        if (jobs[j].rest.list().empty())
            continue;
        try {
            rest[j] = timing::readRestLevels(jobs[j].rest, results.at(jobs[j].restDeck));
            timing::applyRestLevels(jobs[j].pair, jobs[j].arc, rest[j], decks[jobs[j].restDeck].name);
        } catch (const Error& error) {
            restErrors[j] = error.what();
        }
    }

    // The fits are independent, so they run on the workers too; the report keeps the jobs' order.
    struct Fitted {
        std::string key;
        std::string error;
        timing::CalibrationFit fit;
        std::string report;
    };
    std::vector<Fitted> fitted(jobs.size());
    std::vector<std::function<void()>> work;
    for (size_t j = 0; j < jobs.size(); ++j)
        work.push_back([&, j] {
            const Job& job = jobs[j];
            Fitted& out = fitted[j];
            out.key = timing::transitionKey(job.cell.netlist.name, job.arc);
            if (!restErrors[j].empty()) {
                out.error = restErrors[j];
                return;
            }
            std::vector<spice::DeckResult> own(results.begin() + job.firstDeck,
                                               results.begin() + job.firstDeck + job.decks.size());
            std::vector<timing::ArcMeasurement> measured;
            try {
                measured = timing::arcMeasurements(job.decks, own, job.index, job.points.size(), data.thresholds);
            } catch (const Error& error) {
                out.error = error.what();
                return;
            }
            auto model = [&](const timing::Factors& factors, const timing::ArcPoint& point) {
                return timing::evaluateArc(job.pair, job.arc, factors, point, data);
            };
            out.fit = timing::fitFactors(model, job.points, measured);
            const timing::CalibrationFit& fit = out.fit;

            std::ostringstream report;
            report << out.key << "  kdrive " << formatNumber(fit.factors.kdrive) << " km "
                   << formatNumber(fit.factors.km) << " kout " << formatNumber(fit.factors.kout) << " dvth "
                   << formatNumber(fit.factors.dvth) << '\n';
            if (rest[j].opening)
                report << "  " << job.rest.opening << " at rest " << formatNumber(*rest[j].opening) << " V\n";
            if (rest[j].side)
                report << "  " << job.rest.side << " at rest " << formatNumber(*rest[j].side) << " V (side node)\n";
            char line[256];
            std::snprintf(line, sizeof line, "  %9s %8s %8s %8s | %9s %9s %9s %9s | %7s %7s %7s %7s\n", "slew_ps",
                          "c1_fF", "r_ohm", "c2_fF", "delay_sp", "slew_sp", "delay_far", "slew_far", "bare_d%",
                          "bare_s%", "cal_d%", "cal_s%");
            report << line;
            for (size_t i = 0; i < job.points.size(); ++i) {
                const timing::ArcPoint& p = job.points[i];
                const timing::ArcMeasurement& m = measured[i];
                timing::ArcTiming bare = model(timing::Factors(), p);
                timing::ArcTiming calibrated = model(fit.factors, p);
                auto percent = [](double value, double reference) { return 100.0 * (value - reference) / reference; };
                std::snprintf(line, sizeof line,
                              "  %9.2f %8.2f %8.1f %8.2f | %9.2f %9.2f %9.2f %9.2f | %+7.2f %+7.2f %+7.2f %+7.2f\n",
                              p.slew * 1e12, p.load.c1 * 1e15, p.load.r, p.load.c2 * 1e15, m.delayDriving * 1e12,
                              m.slewDriving * 1e12, m.hasFar ? m.delayFar * 1e12 : 0.0,
                              m.hasFar ? m.slewFar * 1e12 : 0.0, percent(bare.delayDriving, m.delayDriving),
                              percent(bare.slewDriving, m.slewDriving), percent(calibrated.delayDriving, m.delayDriving),
                              percent(calibrated.slewDriving, m.slewDriving));
                report << line;
            }
            report << '\n';
            out.report = report.str();
        });
    runner.runJobs(work);

    std::vector<timing::CalibrationRow> rows;
    std::ostringstream report;
    report << "Calibration at " << cornerName << " on training points (ngspice on our netlist copies)\n\n";
    int failed = 0;
    for (size_t j = 0; j < fitted.size(); ++j) {
        const Fitted& out = fitted[j];
        if (!out.error.empty()) {
            std::fprintf(stderr, "failed: %s: %s\n", out.key.c_str(), out.error.c_str());
            ++failed;
            continue;
        }
        const timing::CalibrationFit& fit = out.fit;
        std::printf("%s kdrive %.4f km %.4f kout %.4f dvth %+.4f worst %.2f%%%s\n", out.key.c_str(),
                    fit.factors.kdrive, fit.factors.km, fit.factors.kout, fit.factors.dvth,
                    fit.worstErrorPercent, fit.onBound.empty() ? "" : "  (ended on a bound)");
        rows.push_back({out.key, fit.factors, fit.onBound, fit.worstErrorPercent, rest[j]});
        report << out.report;
    }
    if (failed)
        throw Error(std::to_string(failed) + " transitions have failed decks; no calibration written");
    if (!sample) {
        std::string command = "extractcalc calibrate --corner " + cornerName;
        if (subset)
            command += " --cells " + options.text("cells");
        timing::writeCalibration(outputPath, cornerName, rows, command, data.modelHash);
        writeFileAtomic(reportPath, report.str());
        std::printf("wrote %s and %s\n", outputPath.c_str(), reportPath.c_str());
        return 0;
    }

    // The library takes the committed factors, and the sample must agree with them.
    std::vector<std::string> misses;
    for (const timing::CalibrationRow& row : rows) {
        auto found = committed.find(row.key);
        if (found == committed.end()) {
            misses.push_back(row.key + " has no committed factors");
            continue;
        }
        std::vector<std::string> some = timing::compareFactors(row, found->second);
        misses.insert(misses.end(), some.begin(), some.end());
        report << row.key << ": committed kdrive " << formatNumber(found->second.factors.kdrive) << " km "
               << formatNumber(found->second.factors.km) << " kout " << formatNumber(found->second.factors.kout)
               << " dvth " << formatNumber(found->second.factors.dvth)
               << (some.empty() ? ", within 2% and the rest levels within 1 mV" : ", MISS") << '\n';
    }
    writeFileAtomic(reportPath, report.str());
    for (const std::string& miss : misses)
        std::printf("calibration sample: %s\n", miss.c_str());
    if (!misses.empty())
        throw Error(std::to_string(misses.size()) + " recalibrated factors at " + cornerName +
                    " differ from " + committedPath + " by more than 2% or 1 mV; `make calibrate` fits them again");
    writeFileAtomic(outputPath, readFile(committedPath));
    std::printf("calibration sample: %zu transitions at %s agree with %s, copied to %s\n", rows.size(),
                cornerName.c_str(), committedPath.c_str(), outputPath.c_str());
    return 0;
}

}  // namespace ec
