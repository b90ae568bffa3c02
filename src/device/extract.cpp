#include "device/extract.h"

#include "core/error.h"
#include "cell/netlist.h"
#include "cell/reduce.h"
#include "core/text.h"
#include "device/kind.h"
#include "device/unequal_kind.h"
#include "fit_code_hash.h"

#include <Eigen/Dense>

#include <algorithm>
#include <future>
#include <cmath>
#include <cstdio>
#include <optional>
#include <random>
#include <set>

namespace ec::device {

namespace {

std::string micro(double metres)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2fu", metres * 1e6);
    return text;
}

std::string geometryName(const Geometry& geometry)
{
    return "w=" + micro(geometry.width) + " l=" + micro(geometry.length);
}

std::string biasName(const Geometry& geometry, double vgs, double vds)
{
    char text[64];
    std::snprintf(text, sizeof text, " vgs=%.2f vds=%.2f", vgs, vds);
    return geometryName(geometry) + text;
}

std::map<std::string, std::string> commonFields(const Corner& corner, Type type, const BiasGrid& grid)
{
    bool pmos = type == Type::Pmos;
    // ngspice steps the sweep by repeated addition; a stop a quarter step past the last point
    // keeps the point count exact
    double stop = (grid.count - 1) * grid.step + 0.25 * grid.step;
    return {
        {"section", corner.section()},
        {"temperature", formatNumber(corner.temperature)},
        {"source_voltage", pmos ? formatNumber(corner.vdd) : "0"},
        {"stop", formatNumber(pmos ? -stop : stop)},
        {"step", formatNumber(pmos ? -grid.step : grid.step)},
        {"sign", pmos ? "1" : "-1"},
    };
}


std::vector<std::string> indexedNames(const std::string& prefix, int count)
{
    std::vector<std::string> names;
    names.reserve(count);
    for (int i = 0; i < count; ++i)
        names.push_back(prefix + std::to_string(i));
    return names;
}

// charge-equivalent capacitance over 0..VDD by the trapezoid rule
double chargeEquivalent(const spice::DeckResult& result, const std::string& prefix, int count, double step)
{
    double charge = 0.0;
    for (int i = 1; i < count; ++i)
        charge += 0.5 * (result.value(prefix + std::to_string(i - 1)) + result.value(prefix + std::to_string(i))) * step;
    return charge / ((count - 1) * step);
}

struct CvCase {
    Geometry geometry;
    double ad = 0.0;
    double pd = 0.0;
    bool heldOut = false;
    double gate = 0.0;
    double miller = 0.0;
    double junction = 0.0;
};

CvCase cvCase(const Geometry& geometry, double extent, bool heldOut)
{
    CvCase entry;
    entry.geometry = geometry;
    entry.ad = geometry.width * extent;
    entry.pd = 2.0 * (geometry.width + extent);
    entry.heldOut = heldOut;
    return entry;
}

spice::Deck cvDeck(const std::string& name, const Corner& corner, const KindSpec& kind, const CvCase& entry,
                   int count)
{
    auto fields = commonFields(corner, kind.type, BiasGrid{});
    fields.erase("stop");
    fields["step"] = formatNumber(kSweepStep);
    fields["device"] = kind.subcircuit;
    fields["width"] = formatNumber(entry.geometry.width);
    fields["length"] = formatNumber(entry.geometry.length);
    fields["ad"] = formatNumber(entry.ad);
    fields["pd"] = formatNumber(entry.pd);
    fields["count"] = std::to_string(count);
    fields["vdd"] = formatNumber(corner.vdd);
    spice::Deck deck;
    deck.name = name;
    deck.text = spice::render("device_cv", fields);
    for (const char* prefix : {"cgg_", "cgd_", "cdb_"})
        for (const std::string& value : indexedNames(prefix, count))
            deck.results.push_back(value);
    deck.expectedCpuSeconds = 5.0;
    return deck;
}

Eigen::VectorXd leastSquares(const Eigen::MatrixXd& a, const Eigen::VectorXd& b)
{
    // rows scaled to relative error, so small devices count as much as large ones
    Eigen::MatrixXd scaled = a;
    Eigen::VectorXd target = b;
    for (Eigen::Index i = 0; i < a.rows(); ++i) {
        scaled.row(i) /= b[i];
        target[i] = 1.0;
    }
    return scaled.colPivHouseholderQr().solve(target);
}


CapacitanceModel fitCapacitance(const std::vector<CvCase>& cases)
{
    std::vector<const CvCase*> gateRows, junctionRows;
    for (const CvCase& entry : cases) {
        if (entry.heldOut)
            continue;
        junctionRows.push_back(&entry);
        if (std::fabs(entry.ad - entry.geometry.width * kDiffusionExtent) < 1e-18)
            gateRows.push_back(&entry);
    }
    if (gateRows.size() < 3 || junctionRows.size() < 3)
        throw Error("capacitance fit: too few training geometries");

    CapacitanceModel model;
    Eigen::MatrixXd a(gateRows.size(), 2);
    Eigen::VectorXd b(gateRows.size());
    Eigen::MatrixXd am(gateRows.size(), 2);
    Eigen::VectorXd bm(gateRows.size());
    for (size_t i = 0; i < gateRows.size(); ++i) {
        const Geometry& g = gateRows[i]->geometry;
        a.row(i) << g.width * g.length, g.width;
        b[i] = gateRows[i]->gate;
        am.row(i) << g.width, g.width * g.length;
        bm[i] = gateRows[i]->miller;
    }
    Eigen::VectorXd gate = leastSquares(a, b);
    model.gatePerArea = gate[0];
    model.gatePerWidth = gate[1];
    Eigen::VectorXd miller = leastSquares(am, bm);
    model.overlapPerWidth = miller[0];
    model.millerPerArea = miller[1];

    Eigen::MatrixXd aj(junctionRows.size(), 3);
    Eigen::VectorXd bj(junctionRows.size());
    for (size_t i = 0; i < junctionRows.size(); ++i) {
        const Geometry& g = junctionRows[i]->geometry;
        aj.row(i) << junctionRows[i]->ad, junctionRows[i]->pd, g.width * g.length;
        bj[i] = junctionRows[i]->junction;
    }
    Eigen::VectorXd junction = leastSquares(aj, bj);
    model.junctionPerArea = junction[0];
    model.junctionPerPerimeter = junction[1];
    model.drainPerArea = junction[2];
    return model;
}

spice::Deck playbackDeck(const std::string& name, const Corner& corner, const KindSpec& kind,
                         const Geometry& geometry, const CurrentLaw& law, const BiasGrid& grid, int firstRow,
                         int stride, int rows, const std::vector<std::string>& declared)
{
    auto fields = commonFields(corner, kind.type, grid);
    bool pmos = kind.type == Type::Pmos;
    double gateStart = firstRow * grid.step;
    double gateStop = (firstRow + (rows - 1) * stride) * grid.step + 0.25 * grid.step;
    fields["gate_start"] = formatNumber(pmos ? -gateStart : gateStart);
    fields["gate_stop"] = formatNumber(pmos ? -gateStop : gateStop);
    fields["gate_step"] = formatNumber(pmos ? -stride * grid.step : stride * grid.step);
    fields["device"] = deviceLines(kind, geometry, corner.vdd);
    fields["law"] = pmos ? behaviouralSource(law, geometry, "law", "s", "dlaw", "v(s,g)", "v(s,dlaw)")
                         : behaviouralSource(law, geometry, "law", "dlaw", "s", "v(g,s)", "v(dlaw,s)");
    spice::Deck deck;
    deck.name = name;
    deck.text = spice::render("device_playback", fields);
    deck.results = declared;
    deck.expectedCpuSeconds = 10.0;
    return deck;
}

}  // namespace

BiasGrid biasGrid(const Corner& corner)
{
    BiasGrid grid;
    grid.count = static_cast<int>(std::floor(1.1 * corner.vdd / kSweepStep + 1e-9)) + 1;
    return grid;
}

std::vector<bool> heldOutBias(const BiasGrid& grid)
{
    // Fisher-Yates on raw mt19937 words, because std::uniform_int_distribution differs between
    // standard libraries and would move the held-out set
    std::mt19937 generator(20240607u);
    std::vector<bool> heldOut(grid.size(), false);
    int perRow = (grid.count + 2) / 4;
    std::vector<int> order(grid.count);
    for (int gate = 0; gate < grid.count; ++gate) {
        for (int i = 0; i < grid.count; ++i)
            order[i] = i;
        for (int i = grid.count - 1; i > 0; --i) {
            uint32_t word = generator();
            std::swap(order[i], order[word % static_cast<uint32_t>(i + 1)]);
        }
        for (int i = 0; i < perRow; ++i)
            heldOut[grid.index(gate, order[i])] = true;
    }
    return heldOut;
}

std::vector<bool> fittedBias(const BiasGrid& grid)
{
    std::vector<bool> heldOut = heldOutBias(grid);
    std::vector<bool> fitted(grid.size(), false);
    for (int gate = 0; gate < grid.count; gate += 2)
        for (int drain = 0; drain < grid.count; ++drain) {
            bool dense = grid.voltage(drain) < kDenseDrain - 1e-9;
            int i = grid.index(gate, drain);
            fitted[i] = !heldOut[i] && (dense || drain % 2 == 0);
        }
    return fitted;
}

KindSpec kindSpec(const std::string& name)
{
    KindName parsed = parseKindName(name);
    KindSpec spec;
    spec.name = parsed.text();
    spec.type = parsed.type;
    spec.subcircuit = parsed.type == Type::Nmos ? "sg13_lv_nmos" : "sg13_lv_pmos";
    spec.height = parsed.height;
    spec.position = parsed.position;
    return spec;
}

std::vector<std::string> cellKinds(const std::string& buildDir)
{
    std::set<std::string> kinds = {"nmos", "pmos"};
    for (const std::string& name : cell::coveredCells()) {
        std::string path = buildDir + "/netlists/" + name + ".spice";
        if (!fileExists(path))
            throw Error(path + " is missing; `extractcalc netlists` copies it");
        for (const std::string& kind : cell::switchedKinds(cell::analyzeCell(cell::readSubcircuit(path, name))))
            kinds.insert(kind);
    }
    return {kinds.begin(), kinds.end()};
}

std::vector<std::string> chosenKinds(const std::vector<std::string>& all, const std::vector<std::string>& wanted)
{
    std::set<std::string> named;
    for (const std::string& name : wanted) {
        if (std::find(all.begin(), all.end(), name) == all.end())
            throw Error("kind " + name + " is not one that the cells switch through");
        if (!named.insert(name).second)
            throw Error("kind " + name + " is named twice");
    }
    std::vector<std::string> chosen;
    for (const std::string& name : all)
        if (named.empty() || named.count(name))
            chosen.push_back(name);
    return chosen;
}

std::string fitCodeHash()
{
    return EC_FIT_CODE_HASH;
}

std::vector<double> trainingWidths() { return {0.55e-6, 0.74e-6, 1.12e-6}; }
std::vector<double> heldOutWidths() { return {0.84e-6, 1.0e-6}; }
std::vector<double> sweepLengths() { return {0.13e-6, 0.26e-6}; }

std::string deviceLines(const KindSpec& kind, const Geometry& geometry, double vdd)
{
    std::string size = " " + kind.subcircuit + " w=" + formatNumber(geometry.width) + " l=" +
                       formatNumber(geometry.length) + " ng=" + std::to_string(geometry.fingers);
    if (!kind.stack())
        return "xdevice d g s s" + size;
    std::string lines = "von on s " + formatNumber(kind.type == Type::Nmos ? vdd : -vdd) + "\n";
    for (int level = 1; level <= kind.height; ++level) {
        std::string drain = level == kind.height ? "d" : "n" + std::to_string(level);
        std::string source = level == 1 ? "s" : "n" + std::to_string(level - 1);
        std::string gate = level == kind.position ? "g" : "on";
        lines += "xdevice" + std::to_string(level) + " " + drain + " " + gate + " " + source + " s" + size;
        if (level < kind.height)
            lines += "\n";
    }
    return lines;
}

spice::Deck ivDeck(const std::string& name, const Corner& corner, Type type, const std::string& device,
                   const BiasGrid& grid)
{
    auto fields = commonFields(corner, type, grid);
    fields["device"] = device;
    spice::Deck deck;
    deck.name = name;
    deck.text = spice::render("device_iv", fields);
    deck.results = indexedNames("id_", grid.size());
    deck.results.push_back("points");
    deck.expectedCpuSeconds = 5.0;
    return deck;
}

std::vector<double> ivCurrents(const spice::DeckResult& result, const BiasGrid& grid)
{
    double points = result.value("points");
    if (static_cast<int>(points) != grid.size())
        throw Error("deck " + result.name + ": sweep has " + formatNumber(points) + " points, expected " +
                    std::to_string(grid.size()));
    std::vector<double> currents(grid.size());
    for (int i = 0; i < grid.size(); ++i)
        currents[i] = result.value("id_" + std::to_string(i));
    return currents;
}

std::vector<IvPoint> trainingPoints(const Geometry& geometry, const std::vector<double>& currents,
                                    const BiasGrid& grid, double vdd)
{
    std::vector<bool> fitted = fittedBias(grid);
    int full = static_cast<int>(std::lround(vdd / grid.step));
    double ion = currents[grid.index(full, full)];
    std::vector<IvPoint> points;
    for (int gate = 0; gate < grid.count; ++gate)
        for (int drain = 0; drain < grid.count; ++drain) {
            int i = grid.index(gate, drain);
            if (fitted[i])
                points.push_back({geometry, grid.voltage(gate), grid.voltage(drain), currents[i], ion});
        }
    return points;
}

PointError worstError(const std::vector<PointError>& errors)
{
    if (errors.empty())
        throw Error("worst error: no points checked");
    const PointError* worst = &errors.front();
    for (const PointError& error : errors)
        if (error.ratio > worst->ratio)
            worst = &error;
    return *worst;
}

std::string histogram(const std::vector<PointError>& errors)
{
    const std::vector<double> edges = {0.1, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0};
    std::vector<int> counts(edges.size() + 1, 0);
    for (const PointError& error : errors) {
        size_t bin = 0;
        while (bin < edges.size() && error.ratio >= edges[bin])
            ++bin;
        ++counts[bin];
    }
    int largest = std::max(1, *std::max_element(counts.begin(), counts.end()));
    std::string text;
    for (size_t bin = 0; bin < counts.size(); ++bin) {
        char label[48];
        if (bin == 0)
            std::snprintf(label, sizeof label, "        < %4.2f", edges[0]);
        else if (bin == edges.size())
            std::snprintf(label, sizeof label, "       >= %4.2f", edges.back());
        else
            std::snprintf(label, sizeof label, "%4.2f .. %4.2f", edges[bin - 1], edges[bin]);
        int bar = static_cast<int>(std::lround(50.0 * counts[bin] / largest));
        char line[160];
        std::snprintf(line, sizeof line, "    %s  %6d  %s\n", label, counts[bin], std::string(bar, '#').c_str());
        text += line;
    }
    return text;
}

namespace {

// The gate rows that a playback sweeps: every `stride`-th from the one that holds the full supply
// downward to the first, and on to the last row of the grid.
struct GateRows {
    int first = 0;
    int stride = 1;
    int count = 0;
    int gate(int row) const { return first + row * stride; }
};

GateRows gateRows(const BiasGrid& grid, int full, int stride)
{
    if (stride < 1)
        throw Error("playback: the gate stride must be 1 or more");
    GateRows rows;
    rows.stride = stride;
    rows.first = full % stride;
    rows.count = (grid.count - 1 - rows.first) / stride + 1;
    return rows;
}

// The worst playback point of a kind that missed, for the model file header.

// Plays every kind's law back beside its devices: the bias points that the fit left out at the
// training widths (held out, or between its steps), and every point at the widths that it left
// out, on the chosen gate rows of each kind.
void runPlayback(const Corner& corner, std::vector<KindResult>& kinds, spice::Runner& runner,
                 const std::vector<int>& strides)
{
    BiasGrid grid = biasGrid(corner);
    int full = static_cast<int>(std::lround(corner.vdd / grid.step));
    std::vector<bool> fitted = fittedBias(grid);
    std::vector<GateRows> kindRows;
    for (int stride : strides)
        kindRows.push_back(gateRows(grid, full, stride));
    auto ionIndex = [&](const GateRows& rows) { return ((full - rows.first) / rows.stride) * grid.count + full; };

    struct PlaybackCase {
        size_t kind;
        Geometry geometry;
        std::vector<int> points;  // sweep indices
    };
    std::vector<PlaybackCase> cases;
    std::vector<spice::Deck> decks;
    std::vector<double> widths = trainingWidths();
    std::vector<double> unseen = heldOutWidths();
    widths.insert(widths.end(), unseen.begin(), unseen.end());
    std::sort(widths.begin(), widths.end());
    for (size_t k = 0; k < kinds.size(); ++k)
        for (double length : sweepLengths())
            for (double width : widths) {
                const GateRows& rows = kindRows.at(k);
                int stride = rows.stride;
                PlaybackCase entry{k, {width, length, 1}, {}};
                bool widthHeldOut = std::count(unseen.begin(), unseen.end(), width) > 0;
                for (int index = 0; index < rows.count * grid.count; ++index) {
                    int gate = rows.gate(index / grid.count);
                    if (widthHeldOut || !fitted[grid.index(gate, index % grid.count)])
                        entry.points.push_back(index);
                }
                std::vector<std::string> declared = {"points", "real_" + std::to_string(ionIndex(rows))};
                for (int index : entry.points) {
                    declared.push_back("real_" + std::to_string(index));
                    declared.push_back("law_" + std::to_string(index));
                }
                std::sort(declared.begin(), declared.end());
                declared.erase(std::unique(declared.begin(), declared.end()), declared.end());
                const KindResult& kind = kinds[k];
                std::string name = "playback_" + kind.spec.name + "_" + corner.name + "_" + geometryName(entry.geometry);
                if (stride > 1)
                    name += "_rows" + std::to_string(stride);
                decks.push_back(playbackDeck(name, corner, kind.spec, entry.geometry, kind.kind.law, grid, rows.first,
                                             rows.stride, rows.count, declared));
                cases.push_back(entry);
            }
    std::vector<spice::DeckResult> results = runner.run(decks);
    std::string failed = spice::failedDecks(results);
    if (!failed.empty())
        throw Error("playback at " + corner.name + ": decks failed:" + failed);

    for (size_t c = 0; c < cases.size(); ++c) {
        const PlaybackCase& entry = cases[c];
        const spice::DeckResult& deck = results[c];
        KindResult& kind = kinds[entry.kind];
        const GateRows& rows = kindRows[entry.kind];
        if (static_cast<int>(deck.value("points")) != rows.count * grid.count)
            throw Error("deck " + deck.name + ": sweep length does not match the grid");
        double ion = deck.value("real_" + std::to_string(ionIndex(rows)));
        for (int index : entry.points) {
            double vgs = grid.voltage(rows.gate(index / grid.count));
            double vds = grid.voltage(index % grid.count);
            double real = deck.value("real_" + std::to_string(index));
            double law = deck.value("law_" + std::to_string(index));
            std::string where = biasName(entry.geometry, vgs, vds);

            // The regions are set by the bias and the current, not by the law's vth, so they take
            // the points below the bound's Vth - 0.1 V as well.
            addRegionPoint(kind.playback, {entry.geometry, vgs, vds, real, ion}, law, where, corner.vdd);

            if (vgs < kind.kind.law.threshold(entry.geometry, vds) - 0.1)
                continue;
            double own = kind.kind.law.current(entry.geometry, vgs, vds);
            double percent = real > 0.0 ? 100.0 : 0.0;
            kind.playback.spice.push_back({boundRatio(law, real, ion), real > 0 ? percent * (law - real) / real : 0.0, where});
            kind.playback.own.push_back({boundRatio(own, real, ion), real > 0 ? percent * (own - real) / real : 0.0, where});
            kind.playback.lawDisagreement = std::max(kind.playback.lawDisagreement, boundRatio(law, own, ion));
        }
    }
    for (KindResult& kind : kinds)
        kind.lawMet = worstError(kind.playback.spice).ratio <= 1.0 && worstError(kind.playback.own).ratio <= 1.0;
}

}  // namespace

ExtractResult extractCorner(const Corner& corner, const ExtractOptions& options)
{
    spice::RunnerOptions runnerOptions;
    runnerOptions.buildDir = options.buildDir;
    runnerOptions.workers = options.workers;
    spice::Runner runner(runnerOptions);

    BiasGrid grid = biasGrid(corner);
    int full = static_cast<int>(std::lround(corner.vdd / grid.step));
    if (full >= grid.count || std::fabs(full * grid.step - corner.vdd) > 1e-9)
        throw Error("corner " + corner.name + ": VDD is not on the 20 mV grid");
    int cvCount = full + 1;

    std::vector<KindSpec> specs;
    for (const std::string& name : chosenKinds(cellKinds(options.buildDir), options.kinds))
        specs.push_back(kindSpec(name));

    // decks of the first pass: I-V of training geometries, C-V of all for single devices
    std::vector<spice::Deck> decks;
    std::vector<std::vector<CvCase>> cvCases(specs.size());
    std::vector<size_t> firstDeck;
    for (size_t k = 0; k < specs.size(); ++k) {
        const KindSpec& kind = specs[k];
        firstDeck.push_back(decks.size());
        for (double length : sweepLengths()) {
            for (double width : trainingWidths()) {
                Geometry geometry{width, length, 1};
                decks.push_back(ivDeck("iv_" + kind.name + "_" + corner.name + "_" + geometryName(geometry),
                                       corner, kind.type, deviceLines(kind, geometry, corner.vdd), grid));
                if (kind.stack())
                    continue;
                cvCases[k].push_back(cvCase(geometry, kDiffusionExtent, false));
                if (length == sweepLengths().front())
                    cvCases[k].push_back(cvCase(geometry, 2.0 * kDiffusionExtent, false));
            }
            if (!kind.stack())
                for (double width : heldOutWidths())
                    cvCases[k].push_back(cvCase({width, length, 1}, kDiffusionExtent, true));
        }
        for (size_t c = 0; c < cvCases[k].size(); ++c)
            decks.push_back(cvDeck("cv_" + kind.name + "_" + corner.name + "_" + std::to_string(c), corner, kind,
                                   cvCases[k][c], cvCount));
    }
    // The laws of the cells' paths of unequal levels go with every run but a subset's.
    std::optional<UnequalExtraction> unequal;
    if (options.kinds.empty()) {
        unequal.emplace(corner, options.buildDir);
        unequal->addSweeps(decks);
    }
    std::vector<spice::DeckResult> first = runner.run(decks);
    std::string failed = spice::failedDecks(first);
    if (!failed.empty())
        throw Error("extract " + corner.name + ": decks failed:" + failed);

    ExtractResult result;
    result.corner = corner;
    result.model.corner = corner.name;
    result.model.kitStamp = spice::kitStamp();
    result.model.codeHash = fitCodeHash();

    // The kinds' fits are independent and take most of our own time, so they go in parallel.
    std::vector<std::future<LawFit>> fits;
    for (size_t k = 0; k < specs.size(); ++k) {
        std::vector<IvPoint> training;
        size_t next = firstDeck[k];
        for (double length : sweepLengths())
            for (double width : trainingWidths()) {
                std::vector<double> currents = ivCurrents(first[next++], grid);
                std::vector<IvPoint> points = trainingPoints({width, length, 1}, currents, grid, corner.vdd);
                training.insert(training.end(), points.begin(), points.end());
            }
        double vdd = corner.vdd;
        fits.push_back(std::async(std::launch::async, [training, vdd]() { return fitLaw(training, vdd); }));
    }
    if (unequal)
        unequal->startFits(first);

    for (size_t k = 0; k < specs.size(); ++k) {
        KindResult entry;
        entry.spec = specs[k];
        entry.kind.name = entry.spec.name;
        entry.kind.type = entry.spec.type;
        entry.fit = fits[k].get();
        entry.kind.law = entry.fit.law;
        entry.chargeMet = true;
        if (!entry.spec.stack()) {
            size_t next = firstDeck[k] + sweepLengths().size() * trainingWidths().size();
            for (CvCase& c : cvCases[k]) {
                const spice::DeckResult& deck = first[next++];
                c.gate = chargeEquivalent(deck, "cgg_", cvCount, kSweepStep);
                c.miller = chargeEquivalent(deck, "cgd_", cvCount, kSweepStep);
                c.junction = chargeEquivalent(deck, "cdb_", cvCount, kSweepStep);
            }
            entry.kind.capacitance = fitCapacitance(cvCases[k]);
            for (const CvCase& c : cvCases[k]) {
                if (!c.heldOut)
                    continue;
                const CapacitanceModel& model = entry.kind.capacitance;
                std::string where = geometryName(c.geometry);
                entry.charges.push_back({"gate", where, c.gate, gateCapacitance(model, c.geometry)});
                entry.charges.push_back({"miller", where, c.miller, millerCapacitance(model, c.geometry)});
                entry.charges.push_back({"junction", where, c.junction, junctionCapacitance(model, c.geometry, c.ad, c.pd)});
            }
            for (const ChargeCheck& check : entry.charges)
                if (!(std::fabs(check.error()) <= kChargeBound))
                    entry.chargeMet = false;
        }
        result.model.kinds.push_back(entry.kind);
        result.kinds.push_back(entry);
    }

    runPlayback(corner, result.kinds, runner, std::vector<int>(result.kinds.size(), 1));
    for (const KindResult& kind : result.kinds)
        if (!kind.lawMet)
            result.model.missed[kind.spec.name] = missFigure(kind.playback);
    if (unequal) {
        result.unequal = unequal->finish(runner);
        recordUnequal(result.model, result.unequal);
    }
    return result;
}

std::vector<std::string> staleHeader(const DeviceModel& model)
{
    std::vector<std::string> stale;
    std::string kit = spice::kitStamp();
    if (model.kitStamp != kit)
        stale.push_back("kit stamp " + (model.kitStamp.empty() ? std::string("missing") : model.kitStamp) +
                        ", the current kit gives " + kit);
    std::string code = fitCodeHash();
    if (model.codeHash != code)
        stale.push_back("fitting code " + (model.codeHash.empty() ? std::string("missing") : model.codeHash) +
                        ", the current code is " + code);
    return stale;
}

ExtractResult playbackModel(const Corner& corner, const DeviceModel& model, const ExtractOptions& options,
                            int gateStride)
{
    if (model.corner != corner.name)
        throw Error(model.path + ":1: the model is of corner " + model.corner + ", not " + corner.name);
    std::vector<std::string> stale = staleHeader(model);
    if (!stale.empty()) {
        std::string text;
        for (const std::string& row : stale)
            text += (text.empty() ? "" : "; ") + row;
        throw Error(model.path + ":2: written by other code or kit (" + text + "); `make models` writes it again");
    }
    std::vector<std::string> wanted = cellKinds(options.buildDir);
    std::vector<std::string> missing = missingKinds(model, wanted);
    if (!missing.empty()) {
        std::string text;
        for (const std::string& name : missing)
            text += (text.empty() ? "" : ", ") + name;
        throw Error(model.path + ":" + std::to_string(model.lines) + ": lacks the kinds " + text +
                    " that the cells switch through");
    }

    std::vector<UnequalCase> unequal = committedUnequal(model, options.buildDir);

    spice::RunnerOptions runnerOptions;
    runnerOptions.buildDir = options.buildDir;
    runnerOptions.workers = options.workers;
    spice::Runner runner(runnerOptions);

    ExtractResult result;
    result.corner = corner;
    result.model = model;
    result.fitted = false;
    result.gateStride = gateStride;
    std::vector<int> strides;
    for (const std::string& name : wanted) {
        KindResult entry;
        entry.spec = kindSpec(name);
        entry.kind = model.kind(name);
        entry.chargeMet = true;
        result.kinds.push_back(entry);
        strides.push_back(model.missed.count(name) ? 1 : gateStride);
    }
    runPlayback(corner, result.kinds, runner, strides);
    result.unequal = playUnequalLaws(corner, unequal, runner);
    return result;
}

PointError worstPlayback(const PlaybackSummary& playback)
{
    PointError spice = worstError(playback.spice);
    PointError own = worstError(playback.own);
    return own.ratio > spice.ratio ? own : spice;
}

std::string missFigure(const PlaybackSummary& playback)
{
    PointError worst = worstPlayback(playback);
    char text[256];
    std::snprintf(text, sizeof text, "%.3f of the bound (%+.2f%% of Id) at %s", worst.ratio, worst.percent,
                  worst.where.c_str());
    return text;
}

void addRegionPoint(PlaybackSummary& playback, const IvPoint& point, double law, const std::string& where, double vdd)
{
    if (!(point.id > 0.0))
        return;
    PointError error{std::fabs(law / point.id - 1.0), 100.0 * (law - point.id) / point.id, where};
    if (deepLinear(point, vdd))
        playback.deepLinear.push_back(error);
    if (nearThreshold(point, vdd))
        playback.nearThreshold.push_back(error);
}

std::string regionFigure(const std::vector<PointError>& errors)
{
    if (errors.empty())
        return "no point";
    PointError worst = worstError(errors);
    char text[160];
    std::snprintf(text, sizeof text, "worst %+.2f%% at %s (%zu points)", worst.percent, worst.where.c_str(), errors.size());
    return text;
}

std::string boundLines(const std::string& name, const CurrentLaw& law)
{
    std::vector<std::string> bounded = parametersOnBounds(law);
    std::string text;
    for (const std::string& entry : bounded)
        text += "  on a bound: " + name + "." + entry + "\n";
    return bounded.empty() ? "  on a bound: none\n" : text;
}

std::string regionLines(const PlaybackSummary& playback)
{
    FitTargets targets;
    return "  where the arcs need it, relative error of the B source (the fit aims for " +
           formatNumber(100.0 * targets.deepLinear) + "% and " + formatNumber(100.0 * targets.nearThreshold) + "%):\n" +
           "    deep-linear, |Vgs| from VDD - " + formatNumber(kDeepLinearGate) + " V to VDD, |Vds| up to " +
           formatNumber(kDeepLinearDrainShare) + " VDD: " + regionFigure(playback.deepLinear) + "\n" +
           "    near threshold, " + formatNumber(100.0 * kThresholdLow) + " to " + formatNumber(100.0 * kThresholdHigh) +
           "% of Ion with |Vds| from VDD / 2: " + regionFigure(playback.nearThreshold) + "\n";
}

std::string playbackLines(const PlaybackSummary& playback, const std::string& name, const CurrentLaw& law)
{
    char line[320];
    std::string text = "  error over the allowed error (3% of Id, or 0.2% of Ion where larger), ngspice B source:\n";
    text += histogram(playback.spice);
    for (auto [label, errors] : {std::pair<const char*, const std::vector<PointError>*>{"ngspice B source:", &playback.spice},
                                 {"own arithmetic:  ", &playback.own}}) {
        PointError worst = worstError(*errors);
        std::snprintf(line, sizeof line, "  worst, %s %.3f of the bound (%+.2f%% of Id) at %s\n", label, worst.ratio,
                      worst.percent, worst.where.c_str());
        text += line;
    }
    std::snprintf(line, sizeof line, "  B source against own arithmetic: largest difference %.2g of the bound\n",
                  playback.lawDisagreement);
    text += line;
    return text + regionLines(playback) + boundLines(name, law);
}

std::string formatReport(const ExtractResult& result)
{
    const Corner& corner = result.corner;
    bool inside = corner.temperature >= kModelMinTemperature && corner.temperature <= kModelMaxTemperature;
    char line[512];
    std::string text = std::string(result.fitted ? "Device extraction" : "Playback of the committed device model") +
                       " at " + corner.name + " (" + corner.section() + ", VDD " + formatNumber(corner.vdd) + " V, " +
                       formatNumber(corner.temperature) + " C)\n\n";
    std::snprintf(line, sizeof line, "The corner temperature of %g C lies %s the model's %g to %g C range.\n",
                  corner.temperature, inside ? "inside" : "OUTSIDE", kModelMinTemperature, kModelMaxTemperature);
    text += line;
    if (!result.fitted)
        text += "The laws are those of " + result.model.path + " (kit " + result.model.kitStamp + ", fitting code " +
                result.model.codeHash + "), played back on every " + std::to_string(result.gateStride) +
                "th gate row of the bias points that the fit left out, and on every row for a kind that missed\n"
                "in the extraction that wrote the file.\n";
    text += "\n";

    std::string model = formatModelFile(result.model, "report");
    for (const KindResult& kind : result.kinds) {
        text += "Kind " + kind.spec.name + " (" + kind.spec.subcircuit;
        if (kind.spec.stack())
            text += ", stack of " + std::to_string(kind.spec.height) + " switching at position " +
                    std::to_string(kind.spec.position) + " from the rail";
        text += ")\n  parameters\n";
        for (const std::string& entry : split(model, '\n'))
            if (startsWith(entry, kind.spec.name + "."))
                text += "    " + entry + "\n";
        if (result.fitted) {
            std::snprintf(line, sizeof line,
                          "  fit on %d training points in %.1f CPU s: rms %.3f, worst %.3f of the bound (%.3f before the "
                          "local targets), worst %.3f of the local targets\n",
                          kind.fit.points, kind.fit.cpuSeconds, kind.fit.rmsRatio, kind.fit.worstRatio, kind.fit.plainRatio,
                          kind.fit.targetRatio);
            text += line;
        }

        std::snprintf(line, sizeof line, "  playback over %zu points left out of the fit, |Vgs| from Vth - 0.1 V to 1.1 VDD\n",
                      kind.playback.spice.size());
        text += line;
        text += playbackLines(kind.playback, kind.spec.name, kind.kind.law);
        text += std::string("  current law: ") + (kind.lawMet ? "pass" : "miss") + "\n";

        if (kind.charges.empty()) {
            text += "\n";
            continue;
        }
        text += "  charge over a full swing at held-out geometries (bound 3%)\n";
        double worstCharge = 0.0;
        for (const ChargeCheck& check : kind.charges) {
            std::snprintf(line, sizeof line, "    %-8s %-20s measured %.4g F  model %.4g F  error %+.2f%%\n",
                          check.quantity.c_str(), check.where.c_str(), check.measured, check.model,
                          100.0 * check.error());
            text += line;
            worstCharge = std::max(worstCharge, std::fabs(check.error()));
        }
        std::snprintf(line, sizeof line, "  charge: worst %.2f%%, %s\n\n", 100.0 * worstCharge,
                      kind.chargeMet ? "pass" : "miss");
        text += line;
    }
    return text;
}

}  // namespace ec::device
