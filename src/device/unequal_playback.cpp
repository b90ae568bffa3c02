#include "device/unequal_playback.h"

#include "report/unmet.h"

#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "device/fit.h"
#include "device/model_file.h"
#include "device/unequal_kind.h"

#include <cmath>
#include <cstdio>
#include <map>

namespace ec::device {

namespace {

std::string pointName(const Geometry& geometry, double vgs, double vds)
{
    char text[96];
    std::snprintf(text, sizeof text, "w=%.2fu l=%.2fu vgs=%.2f vds=%.2f", geometry.width * 1e6,
                  geometry.length * 1e6, vgs, vds);
    return text;
}

}  // namespace

spice::Deck unequalDeck(const std::string& name, const Corner& corner, const cell::CellAnalysis& cell,
                        const cell::UnequalPath& path, const CurrentLaw& law)
{
    BiasGrid grid = biasGrid(corner);
    bool pmos = path.stack.type == Type::Pmos;
    double stop = (grid.count - 1) * grid.step + 0.25 * grid.step;
    const Geometry& geometry = path.stack.switching();
    std::map<std::string, std::string> fields = {
        {"section", corner.section()},
        {"temperature", formatNumber(corner.temperature)},
        {"source_voltage", pmos ? formatNumber(corner.vdd) : "0"},
        {"stop", formatNumber(pmos ? -stop : stop)},
        {"step", formatNumber(pmos ? -grid.step : grid.step)},
        {"sign", pmos ? "1" : "-1"},
        {"device", unequalDeviceLines(cell, path, corner.vdd)},
        {"law", pmos ? behaviouralSource(law, geometry, "law", "s", "dlaw", "v(s,g)", "v(s,dlaw)")
                     : behaviouralSource(law, geometry, "law", "dlaw", "s", "v(g,s)", "v(dlaw,s)")},
    };
    spice::Deck deck;
    deck.name = name;
    deck.text = spice::render("unequal_stack", fields);
    deck.results.push_back("points");
    for (int index = 0; index < grid.size(); ++index) {
        deck.results.push_back("real_" + std::to_string(index));
        deck.results.push_back("law_" + std::to_string(index));
    }
    deck.expectedCpuSeconds = 10.0;
    return deck;
}

PointError UnequalPlayback::worst() const
{
    return worstPlayback(*this);
}

UnequalPlayback compareUnequal(const spice::DeckResult& result, const BiasGrid& grid, const CurrentLaw& law,
                               const Geometry& geometry, double vdd, const std::vector<bool>& skipped)
{
    if (!skipped.empty() && static_cast<int>(skipped.size()) != grid.size())
        throw Error("deck " + result.name + ": the mask of skipped points does not match the grid");
    if (static_cast<int>(result.value("points")) != grid.size())
        throw Error("deck " + result.name + ": sweep has " + formatNumber(result.value("points")) +
                    " points, expected " + std::to_string(grid.size()));
    int full = static_cast<int>(std::lround(vdd / grid.step));
    if (full >= grid.count || std::fabs(full * grid.step - vdd) > 1e-9)
        throw Error("deck " + result.name + ": VDD is not on the grid");
    double ion = result.value("real_" + std::to_string(grid.index(full, full)));
    if (!(ion > 0.0))
        throw Error("deck " + result.name + ": no on current at |Vgs| = |Vds| = VDD");

    SizedLaw sized = law.at(geometry);
    UnequalPlayback playback;
    for (int gate = 0; gate < grid.count; ++gate)
        for (int drain = 0; drain < grid.count; ++drain) {
            double vgs = grid.voltage(gate), vds = grid.voltage(drain);
            int index = grid.index(gate, drain);
            if (!skipped.empty() && skipped[index])
                continue;
            double real = result.value("real_" + std::to_string(index));
            double source = result.value("law_" + std::to_string(index));
            std::string where = pointName(geometry, vgs, vds);

            // the regions take the points below Vth - 0.1 V as well
            addRegionPoint(playback, {geometry, vgs, vds, real, ion}, source, where, vdd);

            if (vgs < sized.threshold(vds) - 0.1)
                continue;
            double own = sized.current(vgs, vds);
            double percent = real > 0.0 ? 100.0 / real : 0.0;
            playback.spice.push_back({boundRatio(source, real, ion), percent * (source - real), where});
            playback.own.push_back({boundRatio(own, real, ion), percent * (own - real), where});
            playback.lawDisagreement = std::max(playback.lawDisagreement, boundRatio(source, own, ion));
        }
    if (playback.spice.empty())
        throw Error("deck " + result.name + ": no grid point lies above the law's Vth - 0.1 V");
    return playback;
}

std::string formatUnequalReport(const std::vector<UnequalKindResult>& results, bool fitted)
{
    std::string text;
    char line[320];
    for (const UnequalKindResult& entry : results) {
        text += "Unequal law " + entry.law.name() + ", " + entry.path + " (levels " + entry.levels + ")\n";
        if (fitted) {
            std::snprintf(line, sizeof line,
                          "  fit to ngspice of the cell's own devices on %d points at the switching level's geometry "
                          "in %.1f CPU s: rms %.3f, worst %.3f of the bound (%.3f before the local targets), worst "
                          "%.3f of the local targets\n",
                          entry.fit.points, entry.fit.cpuSeconds, entry.fit.rmsRatio, entry.fit.worstRatio,
                          entry.fit.plainRatio, entry.fit.targetRatio);
            text += line;
        }
        std::snprintf(line, sizeof line,
                      "  playback over %zu points left out of the fit, |Vgs| from Vth - 0.1 V to 1.1 VDD\n",
                      entry.playback.spice.size());
        text += line;
        text += playbackLines(entry.playback, entry.law.name(), entry.law.law);
        text += std::string("  current law: ") + (entry.lawMet ? "pass" : "miss") + "\n\n";
    }
    return text;
}

}  // namespace ec::device

namespace ec {

std::string unequalOutcomePath(const std::string& corner)
{
    return "build/reports/unmet_unequal_" + corner + ".txt";
}

// Plays the committed law of every two-level path of unequal levels in the covered cells back
// against the cell's own devices on the whole bias grid, and fails when one misses the bound of the
// kinds.
int runUnequal(const std::vector<std::string>& args)
{
    Options options(args, {"corner", "workers", "models"});
    const Corner& corner = findCorner(options.text("corner", defaultCorner().name));
    const std::string buildDir = "build";
    std::string modelPath = options.text("models", buildDir + "/models/" + corner.name + ".model");
    device::DeviceModel model = device::readModelFile(modelPath);
    if (model.corner != corner.name)
        throw Error(modelPath + ":1: the model is of corner " + model.corner + ", not " + corner.name);
    std::vector<std::string> stale = device::staleHeader(model);
    if (!stale.empty())
        throw Error(modelPath + ":2: written by other code or kit (" + stale.front() + ")");

    std::vector<device::UnequalCase> cases = device::committedUnequal(model, buildDir);
    if (cases.empty())
        throw Error("no covered cell has a path of unequal levels, so there is nothing to play back");

    std::vector<spice::Deck> decks;
    for (const device::UnequalCase& entry : cases)
        decks.push_back(device::unequalDeck(device::unequalDeckName(entry, corner), corner, entry.cell, entry.path,
                                            entry.law.law));
    spice::RunnerOptions runnerOptions;
    runnerOptions.buildDir = buildDir;
    runnerOptions.workers = options.integer("workers", 0);
    std::vector<spice::DeckResult> results = spice::Runner(runnerOptions).run(decks);
    std::string failed = spice::failedDecks(results);
    if (!failed.empty())
        throw Error("unequal stacks at " + corner.name + ": decks failed:" + failed);

    char line[512];
    std::snprintf(line, sizeof line, "Stacks of unequal levels at %s (%s, VDD %s V, %s C), model %s\n\n",
                  corner.name.c_str(), corner.section().c_str(), formatNumber(corner.vdd).c_str(),
                  formatNumber(corner.temperature).c_str(), modelPath.c_str());
    std::string report = line;
    device::BiasGrid grid = device::biasGrid(corner);
    device::PointError worstOverall;
    std::string worstPath;
    int misses = 0;
    std::map<std::string, std::string> missByCell;
    for (const device::UnequalCase& entry : cases)
        missByCell[entry.path.cell];
    for (size_t i = 0; i < cases.size(); ++i) {
        const device::UnequalCase& entry = cases[i];
        const cell::UnequalStack& stack = entry.path.stack;
        device::UnequalPlayback playback =
            device::compareUnequal(results[i], grid, entry.law.law, stack.switching(), corner.vdd);
        device::PointError worst = playback.worst();
        std::string name = entry.path.cell + " " + entry.path.what;
        if (worstPath.empty() || worst.ratio > worstOverall.ratio) {
            worstOverall = worst;
            worstPath = name;
        }
        report += name + " (" + entry.path.kind + ", levels " + stack.text() + ")\n";
        report += "  law " + entry.law.name() + " of the model, fitted at extraction to ngspice of these devices\n";
        std::snprintf(line, sizeof line,
                      "  playback against the cell's devices over %zu points, |Vgs| from Vth - 0.1 V to 1.1 VDD\n",
                      playback.spice.size());
        report += line;
        report += device::playbackLines(playback, entry.law.name(), entry.law.law);
        report += std::string("  equivalent law: ") + (playback.met() ? "pass" : "miss") + "\n";

        // the kind's own law at the harmonic mean of the level widths, one finger, for comparison
        double width = 2.0 / (1.0 / stack.lower.width + 1.0 / stack.upper.width);
        device::Geometry harmonic{width, stack.switching().length, 1};
        const device::CurrentLaw& kindLaw = model.kind(entry.path.kind).law;
        device::PointError kindWorst =
            device::worstError(device::compareUnequal(results[i], grid, kindLaw, harmonic, corner.vdd).own);
        std::snprintf(line, sizeof line,
                      "  %s at the harmonic mean width instead: worst %.3f of the bound (%+.2f%% of Id) at %s\n\n",
                      entry.path.kind.c_str(), kindWorst.ratio, kindWorst.percent, kindWorst.where.c_str());
        report += line;
        if (!playback.met()) {
            ++misses;
            std::snprintf(line, sizeof line, "the law of %s misses the device bound: %.3f of it (%+.2f%% of Id) at %s",
                          name.c_str(), worst.ratio, worst.percent, worst.where.c_str());
            std::printf("unmet %s at %s\n", line, corner.name.c_str());
            if (missByCell[entry.path.cell].empty())
                missByCell[entry.path.cell] = line;
        }
    }
    std::snprintf(line, sizeof line, "Worst share of the bound: %.3f (%+.2f%% of Id) at %s, %s\n", worstOverall.ratio,
                  worstOverall.percent, worstOverall.where.c_str(), worstPath.c_str());
    report += line;

    std::string reportPath = buildDir + "/reports/unequal_" + corner.name + ".txt";
    makeDirectories(buildDir + "/reports");
    writeFileAtomic(reportPath, report);
    // A cell whose unequal path misses is left out of the corner's library, which reads these lines.
    std::vector<report::Outcome> outcomes;
    for (const auto& [cellName, miss] : missByCell)
        outcomes.push_back({cellName, miss.empty(), miss});
    std::string outcomePath = unequalOutcomePath(corner.name);
    writeFileAtomic(outcomePath, report::formatOutcomes(outcomes));
    std::printf("%swrote %s and %s (%d misses)\n", line, reportPath.c_str(), outcomePath.c_str(), misses);
    return 0;
}

}  // namespace ec
