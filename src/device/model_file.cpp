#include "device/model_file.h"

#include "core/error.h"
#include "core/text.h"
#include "device/extract.h"
#include "device/fit.h"
#include "device/kind.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <map>
#include <set>

namespace ec::device {

namespace {

struct Parameter {
    const char* name;
    const char* unit;
    std::function<double&(DeviceKind&)> field;
    bool capacitance = false;  // single devices only; a stack's charge comes from its devices
};

const std::vector<Parameter>& parameters()
{
    static const std::vector<Parameter> table = {
        {"vth", "V", [](DeviceKind& d) -> double& { return d.law.vth; }},
        {"b", "A/V^n", [](DeviceKind& d) -> double& { return d.law.b; }},
        {"n", "1", [](DeviceKind& d) -> double& { return d.law.n; }},
        {"k", "V^(1-m)", [](DeviceKind& d) -> double& { return d.law.k; }},
        {"m", "1", [](DeviceKind& d) -> double& { return d.law.m; }},
        {"kappa", "1/V", [](DeviceKind& d) -> double& { return d.law.kappa; }},
        {"lambda", "1/V", [](DeviceKind& d) -> double& { return d.law.lambda; }},
        {"dw", "m", [](DeviceKind& d) -> double& { return d.law.dw; }},
        {"dl", "m", [](DeviceKind& d) -> double& { return d.law.dl; }},
        {"sigma", "V/V", [](DeviceKind& d) -> double& { return d.law.sigma; }},
        {"vth_length", "V", [](DeviceKind& d) -> double& { return d.law.vthLength; }},
        {"sigma_length", "V/V", [](DeviceKind& d) -> double& { return d.law.sigmaLength; }},
        {"lambda_length", "1/V", [](DeviceKind& d) -> double& { return d.law.lambdaLength; }},
        {"n_length", "1", [](DeviceKind& d) -> double& { return d.law.nLength; }},
        {"dw_length", "m", [](DeviceKind& d) -> double& { return d.law.dwLength; }},
        {"vth_width", "V", [](DeviceKind& d) -> double& { return d.law.vthWidth; }},
        {"sigma_width", "V/V", [](DeviceKind& d) -> double& { return d.law.sigmaWidth; }},
        {"sigma_drain", "1/V", [](DeviceKind& d) -> double& { return d.law.sigmaDrain; }},
        {"theta", "1/V", [](DeviceKind& d) -> double& { return d.law.theta; }},
        {"theta_lateral", "1/V", [](DeviceKind& d) -> double& { return d.law.thetaLateral; }},
        {"theta_lateral_length", "1/V", [](DeviceKind& d) -> double& { return d.law.thetaLateralLength; }},
        {"shape", "1", [](DeviceKind& d) -> double& { return d.law.shape; }},
        {"moderate_width", "V", [](DeviceKind& d) -> double& { return d.law.moderateWidth; }},
        {"series", "V^(1-n)", [](DeviceKind& d) -> double& { return d.law.series; }},
        {"series_length", "1", [](DeviceKind& d) -> double& { return d.law.seriesLength; }},
        {"series_width", "1", [](DeviceKind& d) -> double& { return d.law.seriesWidth; }},
        {"ceiling_inverse", "1/V^n", [](DeviceKind& d) -> double& { return d.law.ceilingInverse; }},
        {"ceiling_length", "1", [](DeviceKind& d) -> double& { return d.law.ceilingLength; }},
        {"ceiling_slope", "1/V", [](DeviceKind& d) -> double& { return d.law.ceilingSlope; }},
        {"ceiling_sharpness", "1", [](DeviceKind& d) -> double& { return d.law.ceilingSharpness; }},
        {"shield", "1/V", [](DeviceKind& d) -> double& { return d.law.shield; }},
        {"cgate", "F/m^2", [](DeviceKind& d) -> double& { return d.capacitance.gatePerArea; }, true},
        {"cgate_width", "F/m", [](DeviceKind& d) -> double& { return d.capacitance.gatePerWidth; }, true},
        {"coverlap", "F/m", [](DeviceKind& d) -> double& { return d.capacitance.overlapPerWidth; }, true},
        {"cmiller_area", "F/m^2", [](DeviceKind& d) -> double& { return d.capacitance.millerPerArea; }, true},
        {"cdrain_area", "F/m^2", [](DeviceKind& d) -> double& { return d.capacitance.drainPerArea; }, true},
        {"cjunction_area", "F/m^2", [](DeviceKind& d) -> double& { return d.capacitance.junctionPerArea; }, true},
        {"cjunction_perimeter", "F/m", [](DeviceKind& d) -> double& { return d.capacitance.junctionPerPerimeter; }, true},
    };
    return table;
}

KindName kindOfName(const std::string& kind, const std::string& where)
{
    try {
        return parseKindName(kind);
    } catch (const Error& error) {
        throw Error(where + ": " + error.what());
    }
}

// Levels of an unequal law, ahead of its law's parameters
struct LevelParameter {
    const char* name;
    const char* unit;
    std::function<double(const UnequalLaw&)> get;
    std::function<void(UnequalLaw&, double)> set;
    bool count = false;   // a finger count, a whole number from 1
};

const std::vector<LevelParameter>& levelParameters()
{
    static const std::vector<LevelParameter> table = {
        {"lower_width", "m", [](const UnequalLaw& u) { return u.lower.width; },
         [](UnequalLaw& u, double v) { u.lower.width = v; }},
        {"lower_fingers", "1", [](const UnequalLaw& u) { return double(u.lower.fingers); },
         [](UnequalLaw& u, double v) { u.lower.fingers = static_cast<int>(v); }, true},
        {"upper_width", "m", [](const UnequalLaw& u) { return u.upper.width; },
         [](UnequalLaw& u, double v) { u.upper.width = v; }},
        {"upper_fingers", "1", [](const UnequalLaw& u) { return double(u.upper.fingers); },
         [](UnequalLaw& u, double v) { u.upper.fingers = static_cast<int>(v); }, true},
        {"length", "m", [](const UnequalLaw& u) { return u.lower.length; },
         [](UnequalLaw& u, double v) { u.lower.length = u.upper.length = v; }},
    };
    return table;
}

bool isCellName(const std::string& name)
{
    if (name.empty())
        return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            return false;
    return true;
}

// CELL:KIND:unequal, with KIND a two-high stack kind
UnequalLaw unequalOfName(const std::string& name, const std::string& where)
{
    std::vector<std::string> parts = split(name, ':');
    std::string form = where + ": '" + name + "' is not of the form CELL:KIND:unequal";
    if (parts.size() != 3 || !isCellName(parts[0]) || parts[2] != "unequal")
        throw Error(form);
    KindName kind = kindOfName(parts[1], where);
    if (kind.height != 2)
        throw Error(form + " with a two-high stack kind");
    UnequalLaw entry;
    entry.cell = parts[0];
    entry.kind = kind.text();
    if (entry.kind != parts[1])
        throw Error(form);
    return entry;
}

std::string entryLines(const UnequalLaw& entry)
{
    std::string text;
    for (const LevelParameter& parameter : levelParameters())
        text += entry.name() + "." + parameter.name + " " + formatNumber(parameter.get(entry)) + " " +
                parameter.unit + "\n";
    DeviceKind kind;
    kind.law = entry.law;
    for (const Parameter& parameter : parameters())
        if (!parameter.capacitance)
            text += entry.name() + "." + parameter.name + " " + formatNumber(parameter.field(kind)) + " " +
                    parameter.unit + "\n";
    return text;
}

}  // namespace

std::string unequalName(const std::string& cell, const std::string& kind)
{
    return cell + ":" + kind + ":unequal";
}

std::string UnequalLaw::name() const
{
    return unequalName(cell, kind);
}

const Geometry& UnequalLaw::switching() const
{
    return parseKindName(kind).position == 1 ? lower : upper;
}

const DeviceKind& DeviceModel::kind(const std::string& name) const
{
    for (const DeviceKind& entry : kinds)
        if (entry.name == name)
            return entry;
    throw Error((path.empty() ? "device model " + corner : path + ":" + std::to_string(lines)) + ": no kind '" + name +
                "'");
}

const UnequalLaw& DeviceModel::unequalLaw(const std::string& cell, const std::string& kind) const
{
    std::string name = unequalName(cell, kind);
    for (const UnequalLaw& entry : unequal)
        if (entry.name() == name)
            return entry;
    throw Error((path.empty() ? "device model " + corner : path + ":" + std::to_string(lines)) + ": no law " + name +
                " for the path of unequal levels; `make models` writes it");
}

std::string formatModelFile(const DeviceModel& model, const std::string& command)
{
    std::string text = "# corner " + model.corner + "\n# kit " + model.kitStamp + "\n# fitting code " +
                       model.codeHash + "\n# written by " + command + "\n";
    for (const auto& [name, figure] : model.missed)
        text += "# missed " + name + " " + figure + "\n";
    for (DeviceKind kind : model.kinds) {
        bool stack = parseKindName(kind.name).stack();
        for (const Parameter& parameter : parameters())
            if (!(stack && parameter.capacitance))
                text += kind.name + "." + parameter.name + " " + formatNumber(parameter.field(kind)) + " " +
                        parameter.unit + "\n";
    }
    for (const UnequalLaw& entry : model.unequal)
        text += entryLines(entry);
    return text;
}

void writeModelFile(const std::string& path, const DeviceModel& model, const std::string& command)
{
    writeFileAtomic(path, formatModelFile(model, command));
}

DeviceModel parseModelFile(const std::string& text, const std::string& path)
{
    std::map<std::string, const Parameter*> byName;
    for (const Parameter& parameter : parameters())
        byName[parameter.name] = &parameter;

    std::map<std::string, const LevelParameter*> levelByName;
    for (const LevelParameter& parameter : levelParameters())
        levelByName[parameter.name] = &parameter;

    DeviceModel model;
    std::map<std::string, size_t> kindIndex, unequalIndex;
    std::map<std::string, std::set<std::string>> seen;
    std::map<std::string, int> firstLine;
    int lineNumber = 0;
    for (const std::string& raw : split(text, '\n')) {
        ++lineNumber;
        std::string where = path + ":" + std::to_string(lineNumber);
        std::string line = trim(raw);
        if (line.empty())
            continue;
        if (line[0] == '#') {
            std::vector<std::string> words = splitWhitespace(line.substr(1));
            if (words.size() == 2 && words[0] == "corner")
                model.corner = words[1];
            else if (words.size() == 2 && words[0] == "kit")
                model.kitStamp = words[1];
            else if (words.size() == 3 && words[0] == "fitting" && words[1] == "code")
                model.codeHash = words[2];
            else if (words.size() >= 3 && words[0] == "missed") {
                std::string name = words[1].find(':') == std::string::npos ? kindOfName(words[1], where).text()
                                                                           : unequalOfName(words[1], where).name();
                model.missed[name] = trim(line.substr(line.find(words[1]) + words[1].size()));
            }
            else if (!words.empty() && words[0] == "missed")
                throw Error(where + ": expected '# missed KIND figure', got '" + line + "'");
            continue;
        }

        std::vector<std::string> fields = splitWhitespace(line);
        if (fields.size() != 3)
            throw Error(where + ": expected 'name value unit', got '" + line + "'");
        size_t dot = fields[0].find('.');
        if (dot == std::string::npos || dot == 0)
            throw Error(where + ": parameter '" + fields[0] + "' has no kind prefix");
        std::string kindName = fields[0].substr(0, dot);
        if (kindName.find(':') != std::string::npos) {
            UnequalLaw parsed = unequalOfName(kindName, where);
            std::string parameterName = fields[0].substr(dot + 1);
            auto level = levelByName.find(parameterName);
            auto found = byName.find(parameterName);
            if (level == levelByName.end() && found == byName.end())
                throw Error(where + ": unknown parameter '" + fields[0] + "'");
            const char* unit = level != levelByName.end() ? level->second->unit : found->second->unit;
            double value = parseNumber(fields[1], where);
            if (fields[2] != unit)
                throw Error(where + ": " + fields[0] + " has unit '" + fields[2] + "', expected '" + unit + "'");
            if (found != byName.end() && found->second->capacitance)
                throw Error(where + ": " + fields[0] + " is a capacitance, which an unequal law does not carry");
            if (level != levelByName.end() && !(value > 0.0))
                throw Error(where + ": " + fields[0] + " must be positive");
            if (level != levelByName.end() && level->second->count && value != std::floor(value))
                throw Error(where + ": " + fields[0] + " must be a whole number of fingers");
            if (!unequalIndex.count(kindName)) {
                unequalIndex[kindName] = model.unequal.size();
                model.unequal.push_back(parsed);
                firstLine[kindName] = lineNumber;
            }
            if (!seen[kindName].insert(parameterName).second)
                throw Error(where + ": " + fields[0] + " given twice");
            UnequalLaw& entry = model.unequal[unequalIndex[kindName]];
            if (level != levelByName.end()) {
                level->second->set(entry, value);
            } else {
                DeviceKind holder;
                holder.law = entry.law;
                found->second->field(holder) = value;
                entry.law = holder.law;
            }
            continue;
        }
        auto found = byName.find(fields[0].substr(dot + 1));
        if (found == byName.end())
            throw Error(where + ": unknown parameter '" + fields[0] + "'");
        const Parameter& parameter = *found->second;
        double value = parseNumber(fields[1], where);
        if (fields[2] != parameter.unit)
            throw Error(where + ": " + fields[0] + " has unit '" + fields[2] + "', expected '" + parameter.unit + "'");

        KindName parsed = kindOfName(kindName, where);
        if (parsed.stack() && parameter.capacitance)
            throw Error(where + ": " + fields[0] + " is a capacitance, which a stack kind does not carry");
        if (!kindIndex.count(kindName)) {
            DeviceKind kind;
            kind.name = kindName;
            kind.type = parsed.type;
            kindIndex[kindName] = model.kinds.size();
            model.kinds.push_back(kind);
            firstLine[kindName] = lineNumber;
        }
        if (!seen[kindName].insert(parameter.name).second)
            throw Error(where + ": " + fields[0] + " given twice");
        parameter.field(model.kinds[kindIndex[kindName]]) = value;
    }

    if (model.corner.empty())
        throw Error(path + ":1: no '# corner' header line");
    if (model.kinds.empty())
        throw Error(path + ":" + std::to_string(lineNumber) + ": no parameters");
    for (const auto& [kindName, names] : seen) {
        bool unequal = unequalIndex.count(kindName) > 0;
        auto lacks = [&](const std::string& parameter) {
            return Error(path + ":" + std::to_string(lineNumber) + ": " + (unequal ? "unequal law " : "kind ") +
                         kindName + " (from line " + std::to_string(firstLine[kindName]) + ") lacks " + kindName +
                         "." + parameter);
        };
        if (unequal)
            for (const LevelParameter& parameter : levelParameters())
                if (!names.count(parameter.name))
                    throw lacks(parameter.name);
        for (const Parameter& parameter : parameters())
            if (!names.count(parameter.name) &&
                !(parameter.capacitance && (unequal || parseKindName(kindName).stack())))
                throw lacks(parameter.name);
    }
    for (const auto& [kindName, figure] : model.missed)
        if (!kindIndex.count(kindName) && !unequalIndex.count(kindName))
            throw Error(path + ":" + std::to_string(lineNumber) + ": " + kindName +
                        " is named as missed but has no parameters");
    model.path = path;
    model.lines = lineNumber;
    return model;
}

DeviceModel readModelFile(const std::string& path)
{
    if (!fileExists(path))
        throw Error(path + ":0: model file not found");
    return parseModelFile(readFile(path), path);
}

namespace {

// Capacitances of a kind, for the comparison of a fresh kind with its committed copy
std::vector<double> capacitances(const CapacitanceModel& model)
{
    return {model.gatePerArea, model.gatePerWidth, model.overlapPerWidth, model.millerPerArea,
            model.junctionPerArea, model.junctionPerPerimeter, model.drainPerArea};
}

}  // namespace

std::vector<std::string> differingKinds(const DeviceModel& fresh, const DeviceModel& committed, const Corner& corner)
{
    BiasGrid grid = biasGrid(corner);
    std::vector<double> widths = trainingWidths();
    for (double width : heldOutWidths())
        widths.push_back(width);

    std::vector<std::string> differing;
    for (const DeviceKind& kind : fresh.kinds) {
        auto match = std::find_if(committed.kinds.begin(), committed.kinds.end(),
                                  [&](const DeviceKind& other) { return other.name == kind.name; });
        if (match == committed.kinds.end()) {
            differing.push_back(kind.name + ": not in " + committed.path);
            continue;
        }

        // capacitances
        std::vector<double> now = capacitances(kind.capacitance), before = capacitances(match->capacitance);
        bool moved = false;
        for (size_t i = 0; i < now.size(); ++i)
            moved = moved || !(std::fabs(now[i] - before[i]) <= kReproduction * std::fabs(before[i]));
        if (moved) {
            differing.push_back(kind.name + ": a fresh capacitance differs from the one in " + committed.path);
            continue;
        }

        // current on the bias grid of every swept geometry
        double worst = -1.0;
        std::string where;
        for (double length : sweepLengths())
            for (double width : widths) {
                Geometry geometry{width, length, 1};
                SizedLaw a = kind.law.at(geometry), b = match->law.at(geometry);
                double ion = b.current(corner.vdd, corner.vdd);
                for (int gate = 0; gate < grid.count; ++gate)
                    for (int drain = 0; drain < grid.count; ++drain) {
                        double vgs = grid.voltage(gate), vds = grid.voltage(drain);
                        double ratio = boundRatio(a.current(vgs, vds), b.current(vgs, vds), ion);
                        if (!std::isfinite(ratio))
                            ratio = std::numeric_limits<double>::infinity();
                        if (ratio > worst) {
                            worst = ratio;
                            char text[96];
                            std::snprintf(text, sizeof text, "w=%.2fu l=%.2fu vgs=%.2f vds=%.2f", width * 1e6,
                                          length * 1e6, vgs, vds);
                            where = text;
                        }
                    }
            }
        if (!(worst <= kReproduction)) {
            char text[64];
            std::snprintf(text, sizeof text, "%.3g", worst);
            differing.push_back(kind.name + ": the fresh law's current differs by " + text + " of the bound at " +
                                where + " from the law in " + committed.path);
        }
    }
    return differing;
}

std::vector<std::string> missingKinds(const DeviceModel& model, const std::vector<std::string>& wanted)
{
    std::vector<std::string> missing;
    for (const std::string& name : wanted) {
        bool found = false;
        for (const DeviceKind& kind : model.kinds)
            found = found || kind.name == name;
        if (!found)
            missing.push_back(name);
    }
    return missing;
}

}  // namespace ec::device
