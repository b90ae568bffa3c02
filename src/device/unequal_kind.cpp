#include "device/unequal_kind.h"

#include "cell/netlist.h"
#include "core/error.h"
#include "core/text.h"

#include <cstdio>
#include <map>

namespace ec::device {

std::string unequalDeviceLines(const cell::CellAnalysis& cell, const cell::UnequalPath& path, double vdd)
{
    const std::string& rail = path.stack.type == Type::Pmos ? cell.supply : cell.ground;
    std::map<std::string, std::string> nodes = {{rail, "s"}, {path.path.nets.back(), "d"}};
    for (size_t level = 0; level + 1 < path.path.nets.size(); ++level)
        nodes[path.path.nets[level]] = "n" + std::to_string(level + 1);
    auto node = [&](const std::string& net) {
        auto it = nodes.find(net);
        if (it == nodes.end())
            throw Error(cell.netlist.name + ": net " + net + " of " + path.what + " is not on the path");
        return it->second;
    };

    std::string lines = "von on s " + formatNumber(path.stack.type == Type::Nmos ? vdd : -vdd);
    for (const std::vector<size_t>& level : path.path.levels)
        for (size_t index : level) {
            const cell::Device& device = cell.netlist.devices[index];
            lines += "\n" + device.name + " " + node(device.drain) + " " + (device.gate == path.input ? "g" : "on") +
                     " " + node(device.source) + " s " + device.model + " w=" + formatNumber(device.w) +
                     " l=" + formatNumber(device.l) + " ng=" + std::to_string(device.ng) +
                     " m=" + std::to_string(device.m);
        }
    return lines;
}

std::string unequalDeckName(const UnequalCase& entry, const Corner& corner)
{
    return "unequal_" + entry.law.cell + "_" + entry.law.kind + "_" + corner.name;
}

std::vector<UnequalCase> unequalCases(const std::string& buildDir)
{
    std::vector<UnequalCase> cases;
    for (const std::string& name : cell::coveredCells()) {
        std::string netlist = buildDir + "/netlists/" + name + ".spice";
        if (!fileExists(netlist))
            throw Error(netlist + " is missing; `extractcalc netlists` copies it");
        cell::CellAnalysis analysis = cell::analyzeCell(cell::readSubcircuit(netlist, name));
        for (const cell::UnequalPath& path : cell::unequalPaths(analysis)) {
            if (path.stack.lower.length != path.stack.upper.length)
                throw Error(name + ": " + path.what + " (" + path.stack.text() +
                            ") has levels of different length, and the model holds one length for an unequal law");
            UnequalCase entry{analysis, path, {}};
            entry.law.cell = path.cell;
            entry.law.kind = path.kind;
            entry.law.lower = path.stack.lower;
            entry.law.upper = path.stack.upper;
            for (const UnequalCase& other : cases)
                if (other.law.name() == entry.law.name())
                    throw Error(name + ": " + other.path.what + " (" + other.path.stack.text() + ") and " + path.what +
                                " (" + path.stack.text() + ") are both " + path.kind +
                                " paths of unequal levels, and the model holds one law " + entry.law.name());
            cases.push_back(entry);
        }
    }
    return cases;
}

std::vector<UnequalCase> committedUnequal(const DeviceModel& model, const std::string& buildDir)
{
    std::vector<UnequalCase> cases = unequalCases(buildDir);
    for (UnequalCase& entry : cases) {
        const UnequalLaw& committed = model.unequalLaw(entry.law.cell, entry.law.kind);
        cell::requireFittedLevels(committed, entry.path.stack, entry.path.what,
                                  model.path.empty() ? "the model" : model.path);
        entry.law = committed;
    }
    return cases;
}

std::vector<UnequalKindResult> playUnequalLaws(const Corner& corner, const std::vector<UnequalCase>& cases,
                                               spice::Runner& runner)
{
    std::vector<spice::Deck> decks;
    for (const UnequalCase& entry : cases)
        decks.push_back(unequalDeck(unequalDeckName(entry, corner), corner, entry.cell, entry.path, entry.law.law));
    std::vector<spice::DeckResult> results = runner.run(decks);
    std::string failed = spice::failedDecks(results);
    if (!failed.empty())
        throw Error("playback of the unequal laws at " + corner.name + ": decks failed:" + failed);

    BiasGrid grid = biasGrid(corner);
    std::vector<bool> fitted = fittedBias(grid);
    std::vector<UnequalKindResult> played;
    for (size_t i = 0; i < cases.size(); ++i) {
        const UnequalCase& entry = cases[i];
        UnequalKindResult result;
        result.law = entry.law;
        result.path = entry.path.cell + " " + entry.path.what;
        result.levels = entry.path.stack.text();
        UnequalPlayback playback =
            compareUnequal(results[i], grid, entry.law.law, entry.law.switching(), corner.vdd, fitted);
        result.lawMet = playback.met();
        result.playback = playback;
        played.push_back(result);
    }
    return played;
}

void recordUnequal(DeviceModel& model, const std::vector<UnequalKindResult>& results)
{
    for (const UnequalKindResult& result : results) {
        model.unequal.push_back(result.law);
        if (!result.lawMet)
            model.missed[result.law.name()] = missFigure(result.playback);
    }
}

UnequalExtraction::UnequalExtraction(const Corner& corner, const std::string& buildDir)
    : corner_(corner), cases_(unequalCases(buildDir))
{
}

void UnequalExtraction::addSweeps(std::vector<spice::Deck>& decks)
{
    firstDeck_ = decks.size();
    BiasGrid grid = biasGrid(corner_);
    for (const UnequalCase& entry : cases_)
        decks.push_back(ivDeck("iv_" + unequalDeckName(entry, corner_), corner_, entry.path.stack.type,
                               unequalDeviceLines(entry.cell, entry.path, corner_.vdd), grid));
}

// Each law is fitted at the switching level's geometry only, as the reduction applies it, on the
// points that fittedBias marks, like one geometry of a kind.
void UnequalExtraction::startFits(const std::vector<spice::DeckResult>& results)
{
    BiasGrid grid = biasGrid(corner_);
    double vdd = corner_.vdd;
    for (size_t i = 0; i < cases_.size(); ++i) {
        std::vector<double> currents = ivCurrents(results.at(firstDeck_ + i), grid);
        std::vector<IvPoint> points = trainingPoints(cases_[i].law.switching(), currents, grid, vdd);
        fits_.push_back(std::async(std::launch::async, [points, vdd]() { return fitLaw(points, vdd); }));
    }
}

std::vector<UnequalKindResult> UnequalExtraction::finish(spice::Runner& runner)
{
    if (fits_.size() != cases_.size())
        throw Error("unequal laws at " + corner_.name + ": the fits were not started");
    std::vector<LawFit> fits;
    for (size_t i = 0; i < cases_.size(); ++i) {
        fits.push_back(fits_[i].get());
        cases_[i].law.law = fits.back().law;
    }
    std::vector<UnequalKindResult> results = playUnequalLaws(corner_, cases_, runner);
    for (size_t i = 0; i < results.size(); ++i)
        results[i].fit = fits[i];
    return results;
}

}  // namespace ec::device
