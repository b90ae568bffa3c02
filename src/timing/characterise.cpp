#include "timing/characterise.h"

#include "core/error.h"
#include "core/text.h"
#include "device/extract.h"
#include "liberty/header.h"
#include "report/unmet.h"
#include "spice/digest.h"
#include "timing/delay.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace ec::timing {

const std::vector<std::string>& builtCells()
{
    static const std::vector<std::string> cells = {"sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_nor3_1", "sg13g2_a21oi_1"};
    return cells;
}

std::vector<std::string> cellList(const std::string& option, const std::string& pendingPath)
{
    if (option.empty())
        return builtCells();
    std::vector<std::string> cells;
    for (const std::string& name : split(option, ','))
        if (!trim(name).empty())
            cells.push_back(trim(name));
    if (cells.empty())
        throw Error("no cells named");
    for (const std::string& name : cells)
        requireBuilt(name, pendingPath);
    return cells;
}

void requireBuilt(const std::string& cellName, const std::string& pendingPath)
{
    const std::vector<std::string>& covered = cell::coveredCells();
    if (std::find(covered.begin(), covered.end(), cellName) == covered.end()) {
        std::string names;
        for (const std::string& name : covered)
            names += (names.empty() ? "" : ", ") + name;
        throw Error("unknown cell '" + cellName + "', expected one of " + names);
    }
    const std::vector<std::string>& built = builtCells();
    if (std::find(built.begin(), built.end(), cellName) != built.end())
        return;
    std::string prefix = "extractcalc:liberty:" + cellName + "/";
    for (const report::PendingRow& row : report::parsePending(readFile(pendingPath), pendingPath))
        if (startsWith(row.key, prefix))
            throw Error(cellName + " is not built yet: " + quoteRow(pendingPath, row));
    throw Error(cellName + " is not built, and " + pendingPath + " has no row for it");
}

CornerData loadCorner(const std::string& cornerName, const std::string& buildDir)
{
    CornerData data;
    data.corner = findCorner(cornerName);
    liberty::KitHeader header = liberty::readKitHeader(liberty::kitLibraryPath(data.corner.process));
    data.thresholds = header.thresholds;
    std::string modelPath = buildDir + "/models/" + cornerName + ".model";
    data.model = device::readModelFile(modelPath);
    if (data.model.corner != cornerName)
        throw Error("model file of corner " + data.model.corner + " read for " + cornerName);
    std::vector<std::string> stale = device::staleHeader(data.model);
    if (!stale.empty()) {
        std::string text;
        for (const std::string& row : stale)
            text += (text.empty() ? "" : "; ") + row;
        throw Error(modelPath + ":2: written by other code or kit (" + text + "); `make models` or `extractcalc extract --corner " +
                    cornerName + "` writes it again");
    }
    data.modelHash = spice::sha256Hex(readFile(modelPath));
    for (const char* name : {"nmos", "pmos"})
        data.model.kind(name);
    for (const device::DeviceKind& kind : data.model.kinds)
        data.kinds[kind.name] = kind;
    return data;
}

void requireFittedGeometry(const cell::Subcircuit& netlist)
{
    std::vector<double> widths = device::trainingWidths();
    std::vector<double> lengths = device::sweepLengths();
    auto check = [&](const cell::Device& device, const char* what, double value, const std::vector<double>& range) {
        double low = *std::min_element(range.begin(), range.end());
        double high = *std::max_element(range.begin(), range.end());
        constexpr double kRounding = 1e-9;
        if (value >= low * (1 - kRounding) && value <= high * (1 + kRounding))
            return;
        throw Error(netlist.sourceName + ":" + std::to_string(device.line) + ": device " + device.name + " of " +
                    netlist.name + " has a " + what + " of " + formatNumber(value * 1e6) + " um, outside the " +
                    formatNumber(low * 1e6) + " to " + formatNumber(high * 1e6) + " um that the device laws were fitted on");
    };
    for (const cell::Device& device : netlist.devices) {
        check(device, "finger width", device.w / device.ng, widths);
        check(device, "length", device.l, lengths);
    }
}

cell::CellAnalysis loadCell(const std::string& cellName, const std::string& buildDir)
{
    cell::Subcircuit netlist = cell::readSubcircuit(buildDir + "/netlists/" + cellName + ".spice", cellName);
    requireFittedGeometry(netlist);
    return cell::analyzeCell(netlist);
}

std::string transitionKey(const std::string& cell, const cell::Arc& arc)
{
    return cell + "/" + arc.input + ":" + arc.output + "/" + formatSideState(arc.sideState) + "/" +
           (arc.outputEdge == Edge::Rise ? "rise" : "fall");
}

double driveMultiple(const cell::SwitchingPair& pair)
{
    constexpr double kInverterWidth = 0.74e-6;
    return pair.pullDown.width / kInverterWidth;
}

ArcTiming evaluateArc(const cell::SwitchingPair& pair, const cell::Arc& arc, const Factors& factors,
                      const ArcPoint& point, const CornerData& data)
{
    Pwl input = rampInput(point.slew, arc.inputEdge, data.corner.vdd, data.thresholds, 0.0);
    StageResponse response =
        solveStage(pair, arc.outputEdge, input, point.load, factors, measurementOptions(data.thresholds));
    return measureArc(input, arc.inputEdge, response, arc.outputEdge, data.corner.vdd, data.thresholds);
}

ArcTiming slowestTiming(const std::vector<ArcTiming>& timings)
{
    if (timings.empty())
        throw Error("no side state to choose the slowest from");
    ArcTiming slowest = timings.front();
    for (const ArcTiming& timing : timings) {
        slowest.delayDriving = std::max(slowest.delayDriving, timing.delayDriving);
        slowest.slewDriving = std::max(slowest.slewDriving, timing.slewDriving);
        slowest.delayFar = std::max(slowest.delayFar, timing.delayFar);
        slowest.slewFar = std::max(slowest.slewFar, timing.slewFar);
    }
    return slowest;
}

std::string calibrationPath(const std::string& cornerName, const std::string& buildDir)
{
    return buildDir + "/calibration/" + cornerName + ".cal";
}

std::vector<std::string> RestNets::list() const
{
    std::vector<std::string> nets;
    for (const std::string& net : {opening, side})
        if (!net.empty())
            nets.push_back(net);
    return nets;
}

RestNets restNets(const cell::SwitchingPair& pair, const cell::Arc& arc)
{
    bool falling = arc.outputEdge == Edge::Fall;
    const auto& inner = falling ? pair.pullDownInner : pair.pullUpInner;
    const auto& precharged = falling ? pair.pullDownPrecharged : pair.pullUpPrecharged;
    RestNets nets;
    if (inner)
        nets.opening = inner->net;
    else if (precharged)
        nets.opening = precharged->net;
    if (pair.side)
        nets.side = pair.side->net;
    return nets;
}

RestLevels readRestLevels(const RestNets& nets, const spice::DeckResult& result)
{
    RestLevels levels;
    size_t index = 0;
    if (!nets.opening.empty())
        levels.opening = result.value("rest" + std::to_string(index++));
    if (!nets.side.empty())
        levels.side = result.value("rest" + std::to_string(index++));
    return levels;
}

void applyRestLevels(cell::SwitchingPair& pair, const cell::Arc& arc, const RestLevels& levels,
                     const std::string& where)
{
    bool falling = arc.outputEdge == Edge::Fall;
    auto& inner = falling ? pair.pullDownInner : pair.pullUpInner;
    auto& precharged = falling ? pair.pullDownPrecharged : pair.pullUpPrecharged;
    RestNets nets = restNets(pair, arc);
    auto put = [&](const std::string& net, const std::optional<double>& level, std::optional<double>& into,
                   const char* what) {
        if (net.empty() && level)
            throw Error(where + ": a rest level of the " + what + " node, which the stage does not keep");
        if (!net.empty() && !level)
            throw Error(where + ": no rest level of " + net + ", the " + what + " node; extractcalc calibrate measures it");
        into = level;
    };
    std::optional<double> unused;
    put(nets.opening, levels.opening, inner ? inner->rest : precharged ? precharged->rest : unused, "opening path's");
    put(nets.side, levels.side, pair.side ? pair.side->rest : unused, "side");
}

void writeCalibration(const std::string& path, const std::string& cornerName,
                      const std::vector<CalibrationRow>& rows, const std::string& command,
                      const std::string& modelHash)
{
    std::ostringstream out;
    out << "# corner " << cornerName << "\n# written by " << command << "\n# model " << modelHash << "\n"
        << "# transition kdrive km kout dvth on_bound worst_training_error_pct opening_rest_v side_rest_v\n";
    for (const CalibrationRow& row : rows) {
        std::string bound;
        for (const std::string& name : row.onBound)
            bound += (bound.empty() ? "" : ",") + name;
        out << row.key << ' ' << formatNumber(row.factors.kdrive) << ' ' << formatNumber(row.factors.km)
            << ' ' << formatNumber(row.factors.kout) << ' ' << formatNumber(row.factors.dvth) << ' '
            << (bound.empty() ? "none" : bound) << ' ' << formatNumber(row.worstPercent) << ' '
            << (row.rest.opening ? formatNumber(*row.rest.opening) : "-") << ' '
            << (row.rest.side ? formatNumber(*row.rest.side) : "-") << '\n';
    }
    writeFileAtomic(path, out.str());
}

std::map<std::string, CalibrationRow> readCalibration(const std::string& path)
{
    std::istringstream in(readFile(path));
    std::map<std::string, CalibrationRow> rows;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        if (trim(line).empty() || trim(line)[0] == '#')
            continue;
        auto fields = splitWhitespace(line);
        if (fields.size() != 9)
            throw Error(where + ": expected 9 fields, found " + std::to_string(fields.size()));
        CalibrationRow row;
        row.key = fields[0];
        row.factors = {parseNumber(fields[1], where), parseNumber(fields[2], where),
                       parseNumber(fields[3], where), parseNumber(fields[4], where)};
        if (fields[5] != "none")
            row.onBound = split(fields[5], ',');
        row.worstPercent = parseNumber(fields[6], where);
        if (fields[7] != "-")
            row.rest.opening = parseNumber(fields[7], where);
        if (fields[8] != "-")
            row.rest.side = parseNumber(fields[8], where);
        if (!rows.emplace(row.key, row).second)
            throw Error(where + ": transition " + row.key + " appears twice");
    }
    if (rows.empty())
        throw Error(path + ": no calibration rows");
    return rows;
}

std::string calibrationModelHash(const std::string& path)
{
    int number = 0;
    for (const std::string& line : split(readFile(path), '\n')) {
        ++number;
        std::vector<std::string> words = splitWhitespace(line);
        if (words.size() == 3 && words[0] == "#" && words[1] == "model")
            return words[2];
    }
    throw Error(path + ":" + std::to_string(number) + ": no '# model' line naming the model file's hash");
}

std::map<std::string, CalibrationRow> loadCalibration(const std::string& path, const CornerData& data)
{
    std::string hash = calibrationModelHash(path);
    if (hash != data.modelHash)
        throw Error(path + ": fitted on the model file with SHA-256 " + hash + ", not on " + data.model.path + " (" +
                    data.modelHash + "); `extractcalc calibrate --corner " + data.corner.name +
                    "` fits it again, and `make calibrate` the committed files");
    return readCalibration(path);
}

std::string subsetPath(const std::string& path)
{
    size_t slash = path.find_last_of('/');
    size_t dot = path.find_last_of('.');
    if (dot == std::string::npos || (slash != std::string::npos && dot < slash))
        return path + ".subset";
    return path.substr(0, dot) + ".subset" + path.substr(dot);
}

std::vector<std::string> compareFactors(const CalibrationRow& fresh, const CalibrationRow& committed)
{
    constexpr double kShare = 0.02;
    const FactorBounds bounds;
    std::vector<std::string> misses;
    auto relative = [&](const char* name, double now, double before) {
        if (!(std::fabs(now - before) <= kShare * std::fabs(before)))
            misses.push_back(committed.key + " " + name + " " + formatNumber(now) + " against " + formatNumber(before));
    };
    relative("kdrive", fresh.factors.kdrive, committed.factors.kdrive);
    relative("km", fresh.factors.km, committed.factors.km);
    relative("kout", fresh.factors.kout, committed.factors.kout);
    double span = bounds.dvthMax - bounds.dvthMin;
    if (!(std::fabs(fresh.factors.dvth - committed.factors.dvth) <= kShare * span))
        misses.push_back(committed.key + " dvth " + formatNumber(fresh.factors.dvth) + " against " +
                         formatNumber(committed.factors.dvth));
    constexpr double kRestVolts = 1e-3;
    auto level = [&](const char* name, const std::optional<double>& now, const std::optional<double>& before) {
        if (now.has_value() != before.has_value())
            misses.push_back(committed.key + " " + name + " rest level " + (now ? formatNumber(*now) : "none") +
                             " against " + (before ? formatNumber(*before) : "none"));
        else if (now && !(std::fabs(*now - *before) <= kRestVolts))
            misses.push_back(committed.key + " " + name + " rest level " + formatNumber(*now) + " against " +
                             formatNumber(*before));
    };
    level("opening", fresh.rest.opening, committed.rest.opening);
    level("side", fresh.rest.side, committed.rest.side);
    return misses;
}

std::vector<size_t> sampleTransitions(const std::vector<std::string>& openingKinds)
{
    std::vector<size_t> chosen;
    std::set<std::string> covered;
    for (size_t i = 0; i < openingKinds.size(); ++i)
        if (covered.insert(openingKinds[i]).second)
            chosen.push_back(i);
    return chosen;
}

std::vector<size_t> gateSample(const std::vector<std::string>& keys, const std::vector<std::string>& openingKinds,
                               const std::vector<std::string>& filed,
                               const std::function<bool(const std::string&)>& named)
{
    if (keys.size() != openingKinds.size())
        throw Error("gate sample: " + std::to_string(keys.size()) + " transitions but " +
                    std::to_string(openingKinds.size()) + " opening kinds");
    std::vector<size_t> sample = sampleTransitions(openingKinds);
    std::vector<size_t> chosen;
    for (size_t i = 0; i < keys.size(); ++i)
        if (std::find(sample.begin(), sample.end(), i) != sample.end() ||
            std::find(filed.begin(), filed.end(), keys[i]) != filed.end() || named(keys[i]))
            chosen.push_back(i);
    return chosen;
}

bool pendingNames(const std::vector<report::PendingRow>& pending, const std::string& cell, const std::string& corner,
                  const std::string& transition)
{
    std::string row = "extractcalc:liberty:" + cell + "/" + corner + "/present";
    for (const report::PendingRow& entry : pending)
        if (entry.key == row && entry.reason.find(transition) != std::string::npos)
            return true;
    return false;
}

std::vector<std::string> splitTransitionKeys(const std::string& list)
{
    std::vector<std::string> keys;
    for (const std::string& piece : split(list, ',')) {
        if (piece.find(':') != std::string::npos)
            keys.push_back(piece);
        else if (!keys.empty())
            keys.back() += "," + piece;
        else
            throw Error("'" + list + "' does not start with a transition key (cell/input:output/side/edge)");
    }
    if (keys.empty())
        throw Error("no transition keys in '" + list + "'");
    return keys;
}

std::string signoffMiss(const std::vector<report::PendingRow>& pending, const std::string& cell,
                        const std::string& corner)
{
    std::string row = "extractcalc:liberty:" + cell + "/" + corner + "/present";
    for (const report::PendingRow& entry : pending)
        if (entry.key == row && startsWith(entry.reason, "signoff arcs:"))
            return "listed in signoff/pending line " + std::to_string(entry.line) + ": " + entry.reason;
    return "";
}

std::vector<std::string> boundLines(const std::map<std::string, CalibrationRow>& rows, const std::string& cell)
{
    std::vector<std::string> lines;
    for (const auto& [key, row] : rows) {
        if (row.onBound.empty() || !startsWith(key, cell + "/"))
            continue;
        std::string names;
        for (const std::string& name : row.onBound)
            names += (names.empty() ? "" : ",") + name;
        char line[320];
        std::snprintf(line, sizeof line, "calibration of %s ended with %s on a bound (kdrive %.4g km %.4g kout %.4g dvth %.4g)",
                      key.c_str(), names.c_str(), row.factors.kdrive, row.factors.km, row.factors.kout,
                      row.factors.dvth);
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> missedKinds(const cell::SwitchingPair& pair, const device::DeviceModel& model)
{
    std::vector<std::string> kinds = {pair.pullDownKind.name, pair.pullUpKind.name};
    for (const std::optional<cell::InnerNode>& inner : {pair.pullDownInner, pair.pullUpInner})
        if (inner) {
            kinds.push_back(inner->lowerKind.name);
            kinds.push_back(inner->upperKind.name);
        }
    kinds.insert(kinds.end(), pair.derivedFrom.begin(), pair.derivedFrom.end());

    std::vector<std::string> lines;
    std::set<std::string> seen;
    for (const std::string& kind : kinds) {
        auto missed = model.missed.find(kind);
        if (missed != model.missed.end() && seen.insert(kind).second)
            lines.push_back((kind.find(':') == std::string::npos ? "device kind " : "unequal law ") + kind +
                            " misses its bound in " + model.path + ": " + missed->second);
    }
    return lines;
}

std::string openingKind(const cell::SwitchingPair& pair, const cell::Arc& arc)
{
    return arc.outputEdge == Edge::Fall ? pair.pullDownKind.name : pair.pullUpKind.name;
}

ArcSetup arcSetup(const cell::CellAnalysis& cell, const cell::Arc& arc, const CornerData& data)
{
    ArcSetup setup;
    setup.cell = cell.netlist.name;
    setup.netlist = cell.netlist.text;
    setup.ports = cell.netlist.ports;
    setup.inputPin = arc.input;
    setup.outputPin = arc.output;
    setup.sidePins = arc.sideState;
    setup.inputEdge = arc.inputEdge;
    setup.outputEdge = arc.outputEdge;
    setup.corner = data.corner;
    setup.thresholds = data.thresholds;
    return setup;
}

}  // namespace ec::timing
