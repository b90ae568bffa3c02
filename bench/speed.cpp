// Speed of the closed form against ngspice on the same arc points, and of one device law fit.

#include "speed_measure.h"

#include "cell/reduce.h"
#include "core/corner.h"
#include "core/error.h"
#include "core/options.h"
#include "core/text.h"
#include "device/extract.h"
#include "device/fit.h"
#include "spice/runner.h"
#include "timing/arc_deck.h"
#include "timing/characterise.h"

#include <benchmark/benchmark.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

using namespace ec;
using ec::bench::BenchPoint;

namespace {

constexpr int kClosedFormIterations = 200;
constexpr int kSpiceIterations = 3;
// A transient that stops after its last crossing takes 10 to 50 ms against about 200 ms of model
// load, so the longer deck needs enough copies for their difference to stand above the load's scatter.
constexpr size_t kCopies = 11;

struct Transition {
    std::string cell;
    std::string key;
    cell::Arc arc;
    cell::SwitchingPair pair;
    timing::Factors factors;
    std::vector<BenchPoint> points;
    std::vector<spice::Deck> once;    // per point, the point once
    std::vector<spice::Deck> copies;  // per point, the point kCopies times
};

struct FitFigures {
    double rmsRatio = 0.0;
    double worstRatio = 0.0;
    size_t points = 0;
    size_t decks = 0;
    size_t cached = 0;
};

std::string closedName(const Transition& transition, const BenchPoint& named)
{
    return "closed_form/" + transition.key + "/" + named.label;
}

std::string spiceName(const Transition& transition, const BenchPoint& named)
{
    return "ngspice/" + transition.key + "/" + named.label;
}

spice::Deck singleDeck(const timing::ArcSetup& setup, const std::vector<timing::ArcPoint>& points)
{
    std::vector<std::vector<size_t>> index;
    std::vector<spice::Deck> decks = timing::arcDecks(setup, points, index, points.size());
    if (decks.size() != 1)
        throw Error("the points of " + setup.cell + " did not fit in one deck");
    return decks.front();
}

std::vector<Transition> loadTransitions(const timing::CornerData& data, const std::string& buildDir)
{
    auto calibration = timing::readCalibration(timing::calibrationPath(data.corner.name, buildDir));
    std::vector<Transition> transitions;
    for (const std::string& cellName : timing::builtCells()) {
        cell::CellAnalysis analysis = timing::loadCell(cellName, buildDir);
        for (const cell::Arc& arc : analysis.arcs) {
            Transition transition;
            transition.cell = cellName;
            transition.key = timing::transitionKey(cellName, arc);
            auto row = calibration.find(transition.key);
            if (row == calibration.end())
                throw Error("no calibration for " + transition.key);
            transition.arc = arc;
            transition.pair = cell::switchingPair(analysis, arc, data.kinds, data.model.unequal, data.corner.vdd);
            transition.factors = row->second.factors;
            transition.points = bench::benchPoints(timing::driveMultiple(transition.pair));

            timing::ArcSetup setup = timing::arcSetup(analysis, arc, data);
            for (const BenchPoint& named : transition.points) {
                transition.once.push_back(singleDeck(setup, {named.point}));
                transition.copies.push_back(singleDeck(setup, std::vector<timing::ArcPoint>(kCopies, named.point)));
            }
            transitions.push_back(transition);
        }
    }
    return transitions;
}

std::string prepareRunFolder(const std::string& buildDir)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw Error("PDK_ROOT is not set");
    std::string folder = buildDir + "/bench/ngspice";
    makeDirectories(folder);
    std::filesystem::copy_file(std::string(root) + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder + "/.spiceinit",
                               std::filesystem::copy_options::overwrite_existing);
    return folder;
}

// Training points of one kind from the extraction's own I-V decks, which the cache holds after make.
std::vector<device::IvPoint> sweptPoints(const Corner& corner, const device::KindSpec& kind, const std::string& buildDir,
                                         int workers, FitFigures& figures)
{
    device::BiasGrid grid = device::biasGrid(corner);
    std::vector<spice::Deck> decks;
    std::vector<device::Geometry> geometries;
    for (double length : device::sweepLengths())
        for (double width : device::trainingWidths()) {
            device::Geometry geometry{width, length, 1};
            std::string name = "iv_" + kind.name + "_" + corner.name + "_w" + formatNumber(width * 1e6) + "u_l" +
                               formatNumber(length * 1e6) + "u";
            decks.push_back(device::ivDeck(name, corner, kind.type, device::deviceLines(kind, geometry, corner.vdd), grid));
            geometries.push_back(geometry);
        }

    spice::RunnerOptions options;
    options.buildDir = buildDir;
    options.workers = workers;
    std::vector<spice::DeckResult> results = spice::Runner(options).run(decks);

    std::vector<device::IvPoint> points;
    for (size_t i = 0; i < results.size(); ++i) {
        if (!results[i].ok)
            throw Error(results[i].error);
        figures.cached += results[i].cached ? 1 : 0;
        std::vector<double> currents = device::ivCurrents(results[i], grid);
        std::vector<device::IvPoint> some = device::trainingPoints(geometries[i], currents, grid, corner.vdd);
        points.insert(points.end(), some.begin(), some.end());
    }
    figures.decks = decks.size();
    figures.points = points.size();
    return points;
}

// Keeps the seconds per iteration of every run: CPU time, or the manual time of the ngspice runs.
class RatioReporter : public benchmark::ConsoleReporter {
public:
    RatioReporter() : ConsoleReporter(OO_Tabular) {}

    void ReportRuns(const std::vector<Run>& runs) override
    {
        for (const Run& run : runs) {
            std::string name = run.run_name.function_name;
            if (run.skipped != benchmark::internal::NotSkipped) {
                failed.push_back(name + ": " + run.skip_message);
                continue;
            }
            if (run.iterations <= 0)
                continue;
            bool manual = startsWith(name, "ngspice/");
            seconds[name] = (manual ? run.real_accumulated_time : run.cpu_accumulated_time) / run.iterations;
        }
        ConsoleReporter::ReportRuns(runs);
    }

    std::map<std::string, double> seconds;
    std::vector<std::string> failed;
};

void registerArcBenchmarks(const std::vector<Transition>& transitions, const timing::CornerData& data,
                           const std::string& folder)
{
    for (const Transition& transition : transitions)
        for (size_t p = 0; p < transition.points.size(); ++p) {
            const Transition* t = &transition;

            benchmark::RegisterBenchmark(closedName(transition, transition.points[p]), [t, p, &data](benchmark::State& state) {
                try {
                    for (auto _ : state) {
                        timing::ArcTiming timing = timing::evaluateArc(t->pair, t->arc, t->factors,
                                                                       t->points[p].point, data);
                        benchmark::DoNotOptimize(timing);
                    }
                } catch (const std::exception& failure) {
                    state.SkipWithError(failure.what());
                }
            })->Iterations(kClosedFormIterations)->Unit(benchmark::kMicrosecond);

            // Both decks load the models once, so their difference is kCopies - 1 transients.
            benchmark::RegisterBenchmark(spiceName(transition, transition.points[p]), [t, p, folder](benchmark::State& state) {
                try {
                    for (auto _ : state) {
                        double once = bench::spiceCpuSeconds(t->once[p], folder);
                        double copies = bench::spiceCpuSeconds(t->copies[p], folder);
                        state.SetIterationTime(bench::transientSeconds(once, copies, kCopies));
                    }
                } catch (const std::exception& failure) {
                    state.SkipWithError(failure.what());
                }
            })->Iterations(kSpiceIterations)->UseManualTime()->Unit(benchmark::kMillisecond);
        }
}

}  // namespace

int main(int argc, char** argv)
{
    benchmark::Initialize(&argc, argv);
    std::vector<std::string> args(argv + 1, argv + argc);

    std::string cornerName;
    timing::CornerData data;
    std::vector<Transition> transitions;
    std::vector<device::IvPoint> fitPoints;
    FitFigures fitFigures;
    try {
        Options options(args, {"corner", "workers"});
        cornerName = options.text("corner", defaultCorner().name);
        int workers = options.integer("workers", 0);
        std::string buildDir = "build";

        data = timing::loadCorner(cornerName, buildDir);
        transitions = loadTransitions(data, buildDir);
        registerArcBenchmarks(transitions, data, prepareRunFolder(buildDir));

        device::KindSpec nmos = device::kindSpec("nmos");
        fitPoints = sweptPoints(data.corner, nmos, buildDir, workers, fitFigures);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "extractcalc_bench: %s\n", failure.what());
        return 1;
    }

    double vdd = data.corner.vdd;
    std::string fitName = "fit_law/nmos/" + cornerName;
    benchmark::RegisterBenchmark(fitName, [&](benchmark::State& state) {
        try {
            for (auto _ : state) {
                device::LawFit fit = device::fitLaw(fitPoints, vdd);
                fitFigures.rmsRatio = fit.rmsRatio;
                fitFigures.worstRatio = fit.worstRatio;
            }
        } catch (const std::exception& failure) {
            state.SkipWithError(failure.what());
        }
    })->Iterations(1)->MeasureProcessCPUTime()->Unit(benchmark::kSecond);

    RatioReporter reporter;
    benchmark::RunSpecifiedBenchmarks(&reporter);
    benchmark::Shutdown();

    std::vector<bench::RatioRow> rows;
    for (const Transition& transition : transitions)
        for (const BenchPoint& named : transition.points)
            rows.push_back({transition.cell, transition.key, named.label, closedName(transition, named),
                            spiceName(transition, named)});
    bool complete = false;
    try {
        bench::RatioTable table = bench::ratioTable(rows, reporter.seconds);
        std::printf("\nngspice transient over closed form at %s, CPU time, model load left out\n\n%s",
                    cornerName.c_str(), table.text.c_str());
        complete = table.complete;
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "extractcalc_bench: %s\n", failure.what());
    }

    auto fit = reporter.seconds.find(fitName);
    if (fit == reporter.seconds.end()) {
        std::printf("\nnmos law fit: not run\n");
        complete = false;
    } else {
        std::printf("\nnmos law fit at %s: %.1f CPU s over %zu training points from %zu I-V decks (%zu from the "
                    "cache), rms %.3f, worst %.3f of the bound\n",
                    cornerName.c_str(), fit->second, fitFigures.points, fitFigures.decks, fitFigures.cached,
                    fitFigures.rmsRatio, fitFigures.worstRatio);
    }

    for (const std::string& line : reporter.failed)
        std::fprintf(stderr, "failed: %s\n", line.c_str());
    return reporter.failed.empty() && complete ? 0 : 1;
}
