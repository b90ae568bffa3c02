#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "device/unequal_playback.h"
#include "liberty/header.h"
#include "liberty/leakage.h"
#include "liberty/lef.h"
#include "liberty/writer.h"
#include "report/unmet.h"
#include "spice/runner.h"
#include "timing/characterise.h"

#include <array>
#include <cstdio>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

namespace ec {

namespace {

// Solves each (slew, load, edge) once for all four tables of a timing group, which refine on
// different workers at the same time.
class ArcTables {
public:
    ArcTables(const std::vector<cell::SwitchingPair>& pairs, const std::vector<cell::Arc>& arcs,
              const std::vector<timing::Factors>& factors, const timing::CornerData& data)
        : pairs_(pairs), arcs_(arcs), factors_(factors), data_(data)
    {
    }

    // Slowest side state of the output edge, for the delay and for the transition.
    timing::ArcTiming at(double slew, double load, timing::Edge edge)
    {
        return memo_.get(std::make_tuple(slew, load, edge == timing::Edge::Rise), [&] {
            std::vector<timing::ArcTiming> states;
            for (size_t i = 0; i < arcs_.size(); ++i) {
                if (arcs_[i].outputEdge != edge)
                    continue;
                timing::ArcPoint point;
                point.slew = slew;
                point.load.c1 = load;
                states.push_back(timing::evaluateArc(pairs_[i], arcs_[i], factors_[i], point, data_));
            }
            return timing::slowestTiming(states);
        });
    }

private:
    const std::vector<cell::SwitchingPair> pairs_;
    const std::vector<cell::Arc> arcs_;
    const std::vector<timing::Factors> factors_;
    const timing::CornerData& data_;
    spice::SharedMemo<std::tuple<double, double, bool>, timing::ArcTiming> memo_;
};

// Each table gets its own indices, because the four bend in different places and a shared grid
// would need more points an axis than the limit.
constexpr size_t kTables = 4;
const char* const kTableNames[kTables] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

liberty::TableFunction tableFunction(ArcTables& tables, size_t table)
{
    using timing::Edge;
    switch (table) {
    case 0: return [&tables](double s, double c) { return tables.at(s, c, Edge::Rise).delayDriving; };
    case 1: return [&tables](double s, double c) { return tables.at(s, c, Edge::Fall).delayDriving; };
    case 2: return [&tables](double s, double c) { return tables.at(s, c, Edge::Rise).slewDriving; };
    case 3: return [&tables](double s, double c) { return tables.at(s, c, Edge::Fall).slewDriving; };
    }
    throw Error("no table " + std::to_string(table) + " in a timing group");
}

// A timing group waiting for its tables, and where it sits in its cell.
struct GroupWork {
    std::string what;
    liberty::GridSpec spec;
    std::unique_ptr<ArcTables> tables;
    size_t pin = 0;
    size_t group = 0;
    std::array<liberty::RefinedTables, kTables> refined;
};

struct CellWork {
    liberty::CellData data;
    std::vector<std::string> inputs;
    std::vector<spice::Deck> leakageDecks;
    std::vector<GroupWork> groups;
    std::vector<std::string> missedKinds;   // kinds of its arcs whose law missed its bound
};

// Grid sizes and interpolation misses of every table, for the report.
struct TableLog {
    std::vector<std::string> lines;
    std::vector<std::string> shortfalls;
};

}  // namespace

int runLiberty(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "cells", "workers", "pending", "calibration"});
    std::string cornerName = options.text("corner", defaultCorner().name);
    bool subset = options.has("cells");
    std::string pendingPath = options.text("pending", "signoff/pending");
    std::vector<std::string> cellNames = timing::cellList(options.text("cells", ""), pendingPath);
    timing::CornerData data = timing::loadCorner(cornerName);
    std::string calibrationPath = options.text("calibration", timing::calibrationPath(cornerName));
    auto calibration = timing::loadCalibration(calibrationPath, data);
    liberty::KitHeader header = liberty::readKitHeader(liberty::kitLibraryPath(data.corner.process));
    liberty::requireWriterUnits(header);

    liberty::LibraryData library;
    library.corner = cornerName;
    library.voltage = data.corner.vdd;
    library.temperature = data.corner.temperature;
    library.thresholds = data.thresholds;
    library.maxTransition = timing::kMaxSlew;

    spice::RunnerOptions runnerOptions;
    runnerOptions.workers = options.integer("workers", 0);
    spice::Runner runner(runnerOptions);

    // The unseen gate runs first, and a cell that misses it is left out like one whose tables miss.
    std::string verifyPath = "build/reports/unmet_verify_" + cornerName + ".txt";
    if (!fileExists(verifyPath))
        throw Error(verifyPath + " is missing; `extractcalc verify --corner " + cornerName + "` writes it");
    std::map<std::string, report::Outcome> unseen;
    for (const report::Outcome& outcome : report::parseOutcomes(readFile(verifyPath), verifyPath))
        unseen[outcome.key] = outcome;

    // So does a cell whose path of unequal levels misses the device bound.
    std::string unequalPath = unequalOutcomePath(cornerName);
    if (!fileExists(unequalPath))
        throw Error(unequalPath + " is missing; `extractcalc unequal --corner " + cornerName + "` writes it");
    std::map<std::string, report::Outcome> unequal;
    for (const report::Outcome& outcome : report::parseOutcomes(readFile(unequalPath), unequalPath))
        unequal[outcome.key] = outcome;

    auto pending = report::parsePending(readFile(pendingPath), pendingPath);

    liberty::LibraryData unmet = library;
    unmet.name = "extractcalc_unmet_" + cornerName;
    std::vector<report::Outcome> outcomes;
    std::ostringstream report;
    report << "Liberty tables at " << cornerName << ", interpolation share 0.25% or 0.1 ps, "
           << liberty::GridSpec().maxPoints << " points an axis at most\n\n";

    // cells and their groups in library order, tables still empty
    std::vector<CellWork> cells;
    for (const std::string& cellName : cellNames) {
        cell::CellAnalysis analysis = timing::loadCell(cellName);
        CellWork work;
        liberty::CellData& cellData = work.data;
        cellData.name = cellName;
        cellData.area = liberty::readMacroSize(liberty::kitLefPath(), cellName).area();

        work.inputs = analysis.inputs;
        work.leakageDecks = liberty::leakageDecks(analysis.netlist, analysis.inputs, data.corner);

        for (const std::string& input : analysis.inputs) {
            liberty::PinData pin;
            pin.name = input;
            pin.capacitance = cell::pinCapacitance(analysis, input, data.kinds);
            cellData.pins.push_back(pin);
        }

        for (const std::string& output : analysis.outputs) {
            liberty::PinData pin;
            pin.name = output;
            pin.output = true;
            pin.function = analysis.functions.at(output).liberty();
            auto addGroup = [&](liberty::ArcData group, std::unique_ptr<ArcTables> tables,
                                const liberty::GridSpec& spec, const std::string& what) {
                GroupWork groupWork;
                groupWork.what = what;
                groupWork.spec = spec;
                groupWork.tables = std::move(tables);
                groupWork.pin = cellData.pins.size();
                groupWork.group = pin.timing.size();
                pin.timing.push_back(group);
                work.groups.push_back(std::move(groupWork));
            };
            for (const std::string& input : analysis.inputs) {
                // every side state of this input, and the factors calibrated for each
                std::vector<cell::Arc> arcs;
                std::vector<cell::SwitchingPair> pairs;
                std::vector<timing::Factors> factors;
                std::map<std::string, std::vector<size_t>> bySide;
                for (const cell::Arc& arc : analysis.arcs) {
                    if (arc.input != input || arc.output != output)
                        continue;
                    std::string key = timing::transitionKey(cellName, arc);
                    auto row = calibration.find(key);
                    if (row == calibration.end())
                        throw Error("no calibration for " + key + " in " + calibrationPath);
                    bySide[cell::whenCondition(arc.sideState)].push_back(arcs.size());
                    arcs.push_back(arc);
                    pairs.push_back(
                        cell::switchingPair(analysis, arc, data.kinds, data.model.unequal, data.corner.vdd));
                    timing::applyRestLevels(pairs.back(), arc, row->second.rest, calibrationPath + " " + key);
                    for (const std::string& miss : timing::missedKinds(pairs.back(), data.model))
                        if (std::find(work.missedKinds.begin(), work.missedKinds.end(), miss) == work.missedKinds.end())
                            work.missedKinds.push_back(miss);
                    factors.push_back(row->second.factors);
                }
                if (arcs.empty())
                    continue;
                double drive = timing::driveMultiple(pairs.front());
                liberty::GridSpec spec = liberty::GridSpec::forDrive(drive);
                pin.maxCapacitance = spec.loadMax;
                std::string sense = analysis.timingSense(input, output);
                std::string what = cellName + " " + input + " to " + output;

                liberty::ArcData group;
                group.relatedPin = input;
                group.timingSense = sense;
                addGroup(group, std::make_unique<ArcTables>(pairs, arcs, factors, data), spec, what);

                if (bySide.size() > 1) {
                    for (const auto& [when, members] : bySide) {
                        std::vector<cell::Arc> sideArcs;
                        std::vector<cell::SwitchingPair> sidePairs;
                        std::vector<timing::Factors> sideFactors;
                        for (size_t member : members) {
                            sideArcs.push_back(arcs[member]);
                            sidePairs.push_back(pairs[member]);
                            sideFactors.push_back(factors[member]);
                        }
                        liberty::ArcData conditional;
                        conditional.relatedPin = input;
                        conditional.timingSense = sense;
                        conditional.when = when;
                        conditional.sdfCond = cell::sdfCondition(sideArcs.front().sideState);
                        addGroup(conditional, std::make_unique<ArcTables>(sidePairs, sideArcs, sideFactors, data),
                                 spec, what + " when " + when);
                    }
                }
            }
            cellData.pins.push_back(pin);
        }
        cells.push_back(std::move(work));
    }

    // Leakage per state, once every input has been read
    std::vector<spice::Deck> leakageDecks;
    for (const CellWork& cell : cells)
        leakageDecks.insert(leakageDecks.end(), cell.leakageDecks.begin(), cell.leakageDecks.end());
    std::vector<spice::DeckResult> leakageResults = runner.run(leakageDecks);
    size_t next = 0;
    for (CellWork& cell : cells) {
        std::vector<spice::DeckResult> own(leakageResults.begin() + next,
                                           leakageResults.begin() + next + cell.leakageDecks.size());
        next += cell.leakageDecks.size();
        liberty::CellLeakage leakage = liberty::collectLeakage(liberty::leakageStates(cell.inputs), own);
        cell.data.leakage = leakage.states;
        cell.data.leakagePower = leakage.average;
    }

    // every table of every group of every cell on the workers
    std::vector<std::function<void()>> jobs;
    for (CellWork& cell : cells)
        for (GroupWork& group : cell.groups)
            for (size_t table = 0; table < kTables; ++table)
                jobs.push_back([&group, table] {
                    group.refined[table] = liberty::refineTablesBest(
                        {tableFunction(*group.tables, table)}, group.spec, group.what + " " + kTableNames[table]);
                });
    runner.runJobs(jobs);

    for (CellWork& cell : cells) {
        liberty::CellData& cellData = cell.data;
        const std::string& cellName = cellData.name;
        TableLog log;
        for (GroupWork& group : cell.groups) {
            std::vector<liberty::Table> refined;
            for (size_t table = 0; table < kTables; ++table) {
                const liberty::RefinedTables& one = group.refined[table];
                char line[256];
                std::snprintf(line, sizeof line, "%s %s: %zu x %zu points, %s", group.what.c_str(), kTableNames[table],
                              one.index1.size(), one.index2.size(),
                              one.reached ? "within the interpolation share" : "misses the interpolation share");
                log.lines.push_back(line);
                if (!one.reached)
                    log.shortfalls.push_back(one.shortfall);
                refined.push_back(one.tables.at(0));
            }
            liberty::ArcData& arc = cellData.pins.at(group.pin).timing.at(group.group);
            arc.cellRise = refined[0];
            arc.cellFall = refined[1];
            arc.riseTransition = refined[2];
            arc.fallTransition = refined[3];
        }

        // A cell with any table outside the interpolation share, or that misses the unseen gate, is
        // left out of the library and written beside it for the non-gating judgement.
        report << cellName << '\n';
        for (const std::string& line : log.lines)
            report << "  " << line << '\n';
        std::string key = "extractcalc:liberty:" + cellName + "/" + cornerName + "/present";
        auto gate = unseen.find(key);
        if (gate == unseen.end())
            throw Error(verifyPath + " has no outcome for " + cellName);
        if (!gate->second.met)
            log.shortfalls.insert(log.shortfalls.begin(), gate->second.reason);
        for (const std::string& miss : cell.missedKinds)
            log.shortfalls.insert(log.shortfalls.begin(), miss);
        for (const std::string& bound : timing::boundLines(calibration, cellName))
            log.shortfalls.insert(log.shortfalls.begin(), bound);
        std::string listed = timing::signoffMiss(pending, cellName, cornerName);
        if (!listed.empty())
            log.shortfalls.push_back(listed);
        auto stack = unequal.find(cellName);
        if (stack != unequal.end() && !stack->second.met)
            log.shortfalls.insert(log.shortfalls.begin(), stack->second.reason);
        outcomes.push_back({key, log.shortfalls.empty(), log.shortfalls.empty() ? "" : log.shortfalls.front()});
        if (log.shortfalls.empty()) {
            library.cells.push_back(cellData);
            report << "  written to the library\n\n";
        } else {
            unmet.cells.push_back(cellData);
            std::printf("unmet %s %s\n", key.c_str(), log.shortfalls.front().c_str());
            report << "  left out of the library:\n";
            for (const std::string& line : log.shortfalls)
                report << "    " << line << '\n';
            report << '\n';
        }
    }

    std::string path = "build/liberty/extractcalc_" + cornerName + ".lib";
    std::string unmetPath = "build/liberty/unmet/extractcalc_" + cornerName + ".lib";
    std::string reportPath = "build/reports/liberty_" + cornerName + ".txt";
    std::string outcomePath = "build/reports/unmet_liberty_" + cornerName + ".txt";
    if (subset)
        for (std::string* output : {&path, &unmetPath, &reportPath, &outcomePath})
            *output = timing::subsetPath(*output);
    // A library without cells is not written, because its corner is then left out whole.
    if (library.cells.empty())
        std::remove(path.c_str());
    else
        writeFileAtomic(path, liberty::writeLibrary(library));
    if (unmet.cells.empty())
        std::remove(unmetPath.c_str());
    else
        writeFileAtomic(unmetPath, liberty::writeLibrary(unmet));
    writeFileAtomic(reportPath, report.str());
    writeFileAtomic(outcomePath, report::formatOutcomes(outcomes));
    std::printf("wrote %s (%zu cells), %s (%zu cells) and %s\n", path.c_str(), library.cells.size(),
                unmetPath.c_str(), unmet.cells.size(), reportPath.c_str());
    return 0;
}

}  // namespace ec
