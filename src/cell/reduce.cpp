#include "cell/reduce.h"

#include "cell/unequal_stack.h"
#include "core/error.h"
#include "core/text.h"
#include "device/kind.h"

#include <algorithm>
#include <cctype>
#include <functional>
#include <numeric>
#include <set>

namespace ec::cell {

// Expressions

Expr Expr::var(const std::string& name)
{
    Expr expr;
    expr.name = name;
    return expr;
}

Expr Expr::negate(Expr operand)
{
    if (operand.op == Op::Not)
        return operand.operands.front();
    Expr expr;
    expr.op = Op::Not;
    expr.operands.push_back(std::move(operand));
    return expr;
}

Expr Expr::join(Op op, std::vector<Expr> operands)
{
    if (operands.size() == 1)
        return operands.front();
    Expr expr;
    expr.op = op;
    for (Expr& operand : operands) {
        if (operand.op == op)
            expr.operands.insert(expr.operands.end(), operand.operands.begin(), operand.operands.end());
        else
            expr.operands.push_back(std::move(operand));
    }
    auto key = [](const Expr& e) {
        std::string text = e.liberty();
        text.erase(std::remove_if(text.begin(), text.end(), [](char c) { return c == '!' || c == '('; }),
                   text.end());
        return text;
    };
    std::stable_sort(expr.operands.begin(), expr.operands.end(),
                     [&](const Expr& a, const Expr& b) { return key(a) < key(b); });
    return expr;
}

bool Expr::evaluate(const std::map<std::string, bool>& values) const
{
    switch (op) {
    case Op::Var: {
        auto it = values.find(name);
        if (it == values.end())
            throw Error("expression needs a value for " + name);
        return it->second;
    }
    case Op::Not:
        return !operands.front().evaluate(values);
    case Op::And:
        return std::all_of(operands.begin(), operands.end(),
                           [&](const Expr& e) { return e.evaluate(values); });
    case Op::Or:
        return std::any_of(operands.begin(), operands.end(),
                           [&](const Expr& e) { return e.evaluate(values); });
    }
    return false;
}

std::string Expr::liberty() const
{
    auto grouped = [](const Expr& e) {
        return e.op == Op::And || e.op == Op::Or ? "(" + e.liberty() + ")" : e.liberty();
    };
    switch (op) {
    case Op::Var:
        return name;
    case Op::Not:
        return "!" + grouped(operands.front());
    case Op::And:
    case Op::Or: {
        std::string text;
        for (const Expr& operand : operands) {
            if (!text.empty())
                text += op == Op::And ? "&" : "|";
            text += grouped(operand);
        }
        return text;
    }
    }
    return "";
}

Expr Expr::parseLiberty(const std::string& text)
{
    size_t at = 0;
    auto fail = [&](const std::string& why) -> Error {
        return Error("Liberty function \"" + text + "\" at character " + std::to_string(at + 1) + ": " + why);
    };
    auto skip = [&] {
        while (at < text.size() && text[at] == ' ')
            ++at;
    };
    auto isName = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']'; };

    std::function<Expr()> disjunction;
    std::function<Expr()> factor = [&]() -> Expr {
        skip();
        if (at == text.size())
            throw fail("an operand is missing");
        Expr result;
        if (text[at] == '!') {
            ++at;
            result = negate(factor());
        } else if (text[at] == '(') {
            ++at;
            result = disjunction();
            skip();
            if (at == text.size() || text[at] != ')')
                throw fail("a parenthesis is not closed");
            ++at;
        } else if (isName(text[at])) {
            size_t start = at;
            while (at < text.size() && isName(text[at]))
                ++at;
            result = var(text.substr(start, at - start));
        } else {
            throw fail(std::string("'") + text[at] + "' is not an operand");
        }
        while (at < text.size() && text[at] == '\'')
            ++at, result = negate(result);
        return result;
    };
    auto conjunction = [&]() -> Expr {
        std::vector<Expr> terms = {factor()};
        for (;;) {
            size_t before = at;
            skip();
            if (at < text.size() && (text[at] == '&' || text[at] == '*')) {
                ++at;
                terms.push_back(factor());
            } else if (at > before && at < text.size() && (isName(text[at]) || text[at] == '!' || text[at] == '(')) {
                terms.push_back(factor());
            } else {
                return join(Op::And, terms);
            }
        }
    };
    disjunction = [&]() -> Expr {
        std::vector<Expr> terms = {conjunction()};
        for (;;) {
            skip();
            if (at < text.size() && (text[at] == '|' || text[at] == '+')) {
                ++at;
                terms.push_back(conjunction());
            } else {
                return join(Op::Or, terms);
            }
        }
    };

    Expr result = disjunction();
    skip();
    if (at != text.size())
        throw fail(std::string("'") + text[at] + "' is not an operator");
    return result;
}

namespace {

bool isSupply(const CellAnalysis& cell, const std::string& net)
{
    return net == cell.supply || net == cell.ground;
}

// The channel terminal across from `net`, or "" for a device whose channel does not touch it.
std::string acrossChannel(const Device& device, const std::string& net)
{
    if (device.drain == net)
        return device.source;
    if (device.source == net)
        return device.drain;
    return "";
}

bool conducts(const Device& device, const std::map<std::string, bool>& values)
{
    auto it = values.find(device.gate);
    if (it == values.end())
        throw Error("no value for gate net " + device.gate + " of " + device.name);
    return deviceKindName(device.model) == "nmos" ? it->second : !it->second;
}

// Nets reached from `start` through conducting devices, never passing a supply.
std::set<std::string> reachable(const CellAnalysis& cell, const std::vector<size_t>& devices,
                                const std::string& start, const std::map<std::string, bool>& values)
{
    std::set<std::string> seen = {start};
    std::vector<std::string> open = {start};
    while (!open.empty()) {
        std::string net = open.back();
        open.pop_back();
        if (isSupply(cell, net))
            continue;
        for (size_t index : devices) {
            const Device& device = cell.netlist.devices[index];
            if (!conducts(device, values))
                continue;
            std::string other = acrossChannel(device, net);
            if (!other.empty() && seen.insert(other).second)
                open.push_back(other);
        }
    }
    return seen;
}

// Conduction of the stage's pull-down network between its output and ground, reduced as a
// series-parallel network.
Expr pullDownExpression(const CellAnalysis& cell, const Stage& stage)
{
    struct Edge {
        std::string a, b;
        Expr expr;
    };
    std::vector<Edge> edges;
    for (size_t index : stage.devices) {
        const Device& device = cell.netlist.devices[index];
        if (device.drain == cell.supply || device.source == cell.supply)
            continue;
        if (deviceKindName(device.model) != "nmos")
            continue;
        edges.push_back({device.drain, device.source, Expr::var(device.gate)});
    }

    auto terminal = [&](const std::string& net) { return net == stage.output || net == cell.ground; };
    bool changed = true;
    while (changed) {
        changed = false;

        // parallel
        for (size_t i = 0; i < edges.size() && !changed; ++i)
            for (size_t j = i + 1; j < edges.size(); ++j) {
                bool same = (edges[i].a == edges[j].a && edges[i].b == edges[j].b) ||
                            (edges[i].a == edges[j].b && edges[i].b == edges[j].a);
                if (!same)
                    continue;
                edges[i].expr = Expr::join(Expr::Op::Or, {edges[i].expr, edges[j].expr});
                edges.erase(edges.begin() + static_cast<long>(j));
                changed = true;
                break;
            }
        if (changed)
            continue;

        // series and dangling
        std::map<std::string, std::vector<size_t>> incident;
        for (size_t i = 0; i < edges.size(); ++i) {
            incident[edges[i].a].push_back(i);
            incident[edges[i].b].push_back(i);
        }
        for (const auto& [net, list] : incident) {
            if (terminal(net))
                continue;
            if (list.size() == 1) {
                edges.erase(edges.begin() + static_cast<long>(list[0]));
                changed = true;
                break;
            }
            if (list.size() == 2) {
                Edge& first = edges[list[0]];
                const Edge& second = edges[list[1]];
                std::string far = second.a == net ? second.b : second.a;
                if (first.a == net)
                    first.a = far;
                else
                    first.b = far;
                first.expr = Expr::join(Expr::Op::And, {first.expr, second.expr});
                edges.erase(edges.begin() + static_cast<long>(list[1]));
                changed = true;
                break;
            }
        }
    }

    if (edges.size() != 1 || !((edges[0].a == stage.output && edges[0].b == cell.ground) ||
                               (edges[0].b == stage.output && edges[0].a == cell.ground)))
        throw Error(cell.netlist.name + ": pull-down network of " + stage.output +
                    " is not series-parallel");
    return edges[0].expr;
}

std::vector<std::map<std::string, bool>> allVectors(const std::vector<std::string>& names)
{
    if (names.size() > 16)
        throw Error("too many inputs to enumerate");
    std::vector<std::map<std::string, bool>> vectors;
    for (unsigned code = 0; code < (1u << names.size()); ++code) {
        std::map<std::string, bool> values;
        for (size_t i = 0; i < names.size(); ++i)
            values[names[i]] = (code >> (names.size() - 1 - i)) & 1u;
        vectors.push_back(values);
    }
    return vectors;
}

std::string describe(const std::map<std::string, bool>& values)
{
    std::string text;
    for (const auto& [name, value] : values)
        text += (text.empty() ? "" : " ") + name + "=" + (value ? "1" : "0");
    return text;
}

void findStages(CellAnalysis& cell)
{
    const Subcircuit& netlist = cell.netlist;

    // union of nets joined by channels
    std::map<std::string, std::string> parent;
    std::function<std::string(const std::string&)> root = [&](const std::string& net) {
        if (!parent.count(net))
            parent[net] = net;
        return parent[net] == net ? net : parent[net] = root(parent[net]);
    };
    for (const Device& device : netlist.devices) {
        bool drainSupply = isSupply(cell, device.drain);
        bool sourceSupply = isSupply(cell, device.source);
        if (drainSupply && sourceSupply)
            throw Error(netlist.name + ": device " + device.name + " joins two supplies");
        if (!drainSupply && !sourceSupply)
            parent[root(device.drain)] = root(device.source);
        else
            root(drainSupply ? device.source : device.drain);
    }

    std::map<std::string, Stage> byRoot;
    for (size_t i = 0; i < netlist.devices.size(); ++i) {
        const Device& device = netlist.devices[i];
        std::string channelNet = isSupply(cell, device.drain) ? device.source : device.drain;
        Stage& stage = byRoot[root(channelNet)];
        stage.devices.push_back(i);
        if (std::find(stage.inputs.begin(), stage.inputs.end(), device.gate) == stage.inputs.end())
            stage.inputs.push_back(device.gate);
    }

    std::set<std::string> gateNets;
    for (const Device& device : netlist.devices)
        gateNets.insert(device.gate);

    std::vector<Stage> stages;
    for (auto& [key, stage] : byRoot) {
        std::set<std::string> nets;
        for (size_t index : stage.devices) {
            const Device& device = netlist.devices[index];
            for (const std::string& net : {device.drain, device.source})
                if (!isSupply(cell, net))
                    nets.insert(net);
        }
        std::vector<std::string> outputs;
        for (const std::string& net : nets) {
            bool port = std::find(cell.outputs.begin(), cell.outputs.end(), net) != cell.outputs.end();
            if (port || gateNets.count(net))
                outputs.push_back(net);
            else
                stage.internal.push_back(net);
        }
        if (outputs.size() != 1)
            throw Error(netlist.name + ": a stage has " + std::to_string(outputs.size()) +
                        " output nets");
        stage.output = outputs.front();
        stages.push_back(stage);
    }

    // order of evaluation
    std::set<std::string> known(cell.inputs.begin(), cell.inputs.end());
    while (!stages.empty()) {
        auto ready = std::find_if(stages.begin(), stages.end(), [&](const Stage& stage) {
            return std::all_of(stage.inputs.begin(), stage.inputs.end(),
                               [&](const std::string& net) { return known.count(net) > 0; });
        });
        if (ready == stages.end())
            throw Error(netlist.name + ": stages form a loop or use an undriven net");
        known.insert(ready->output);
        cell.stages.push_back(*ready);
        stages.erase(ready);
    }
}

void findFunctions(CellAnalysis& cell)
{
    std::map<std::string, Expr> composed;
    for (const std::string& input : cell.inputs)
        composed[input] = Expr::var(input);

    for (Stage& stage : cell.stages)
        stage.function = Expr::negate(pullDownExpression(cell, stage));

    // Conduction is checked over the cell's own input vectors only, because a stage alone can
    // float for inner-net values that never occur (S and Sb of mux2 both low).
    for (const auto& inputs : allVectors(cell.inputs)) {
        std::map<std::string, bool> values = cell.conduct(inputs);
        for (const Stage& stage : cell.stages)
            if (stage.function.evaluate(values) != values.at(stage.output))
                throw Error(cell.netlist.name + ": stage " + stage.output +
                            " pull-up and pull-down networks disagree at " + describe(inputs));
    }

    for (Stage& stage : cell.stages) {
        // substitute driving stages
        std::function<Expr(const Expr&)> substitute = [&](const Expr& expr) -> Expr {
            if (expr.op == Expr::Op::Var)
                return composed.at(expr.name);
            std::vector<Expr> operands;
            for (const Expr& operand : expr.operands)
                operands.push_back(substitute(operand));
            if (expr.op == Expr::Op::Not)
                return Expr::negate(operands.front());
            return Expr::join(expr.op, operands);
        };
        composed[stage.output] = substitute(stage.function);
    }

    for (const std::string& output : cell.outputs)
        cell.functions[output] = composed.at(output);
}

void findArcs(CellAnalysis& cell)
{
    for (const std::string& output : cell.outputs) {
        const Stage& last = cell.stageOf(output);
        for (const std::string& input : cell.inputs) {
            std::vector<std::string> others;
            for (const std::string& name : cell.inputs)
                if (name != input)
                    others.push_back(name);
            bool single = std::find(last.inputs.begin(), last.inputs.end(), input) != last.inputs.end();

            for (const auto& side : allVectors(others)) {
                std::map<std::string, bool> values = side;
                values[input] = false;
                bool low = cell.evaluate(output, values);
                values[input] = true;
                bool high = cell.evaluate(output, values);
                if (low == high)
                    continue;
                for (timing::Edge inputEdge : {timing::Edge::Rise, timing::Edge::Fall}) {
                    Arc arc;
                    arc.input = input;
                    arc.output = output;
                    arc.sideState = side;
                    arc.inputEdge = inputEdge;
                    bool after = inputEdge == timing::Edge::Rise ? high : low;
                    arc.outputEdge = after ? timing::Edge::Rise : timing::Edge::Fall;
                    arc.singleStage = single;
                    cell.arcs.push_back(arc);
                }
            }
        }
    }
}

const device::DeviceKind& kindOf(const DeviceKinds& kinds, const Device& device)
{
    std::string name = deviceKindName(device.model);
    auto it = kinds.find(name);
    if (it == kinds.end())
        throw Error("no device kind '" + name + "' for " + device.name);
    return it->second;
}

device::Geometry geometryOf(const Device& device)
{
    return {device.w * device.m, device.l, device.ng * static_cast<int>(device.m)};
}

device::Geometry combine(const CellAnalysis& cell, const std::vector<size_t>& devices, const std::string& what)
{
    device::Geometry geometry;
    geometry.fingers = 0;
    for (size_t index : devices) {
        const Device& device = cell.netlist.devices[index];
        if (geometry.length > 0 && std::abs(device.l - geometry.length) > 1e-12)
            throw Error(cell.netlist.name + ": parallel devices of " + what + " differ in length");
        geometry.length = device.l;
        geometry.width += device.w * device.m;
        geometry.fingers += device.ng * device.m;
    }
    return geometry;
}

// One device's geometry for a path's law. A stack kind was fitted on equal devices, so every level
// must have the same width and fingers; unequal ones take the law of cell/unequal_stack.h instead.
// Levels of unequal length take their mean length, because the series resistance of the stack in
// the linear region is the sum of its devices'.
device::Geometry pathGeometry(const CellAnalysis& cell, const ConductingPath& path, const std::string& what)
{
    device::Geometry geometry = combine(cell, path.levels.front(), what);
    double lengths = 0.0;
    for (const std::vector<size_t>& level : path.levels) {
        device::Geometry other = combine(cell, level, what);
        if (levelsDiffer(geometry, other))
            throw Error(cell.netlist.name + ": the levels of " + what +
                        " differ in width, and its stack kind was fitted on equal devices");
        lengths += other.length;
    }
    geometry.length = lengths / static_cast<double>(path.levels.size());
    return geometry;
}

const device::DeviceKind& kindNamed(const DeviceKinds& kinds, const std::string& name, const CellAnalysis& cell,
                                    const std::string& what)
{
    auto it = kinds.find(name);
    if (it == kinds.end())
        throw Error(cell.netlist.name + ": " + what + " needs device kind " + name + ", which the model lacks");
    return it->second;
}

// Junctions and overlaps of every device with its drain or source on `net`, and the gates it drives.
double nodeCapacitance(const CellAnalysis& cell, const DeviceKinds& kinds, const std::string& net)
{
    double total = 0.0;
    for (const Device& device : cell.netlist.devices) {
        const device::CapacitanceModel& model = kindOf(kinds, device).capacitance;
        device::Geometry geometry = geometryOf(device);
        if (device.drain == net)
            total += device::junctionCapacitance(model, geometry, device.m * device.ad, device.m * device.pd);
        if (device.source == net)
            total += device::junctionCapacitance(model, geometry, device.m * device.as, device.m * device.ps);
        if (device.gate == net)
            total += device::gateCapacitance(model, geometry);
        if ((device.drain == net || device.source == net) && device.gate != net)
            total += model.overlapPerWidth * geometry.width;
    }
    return total;
}

}  // namespace

device::Geometry levelGeometry(const CellAnalysis& cell, const std::vector<size_t>& devices, const std::string& what)
{
    return combine(cell, devices, what);
}

ConductingPath findConductingPath(const CellAnalysis& cell, const Stage& stage, const std::string& rail,
                                  const std::map<std::string, bool>& values, const std::string& what)
{
    const std::string other = rail == cell.supply ? cell.ground : cell.supply;
    std::vector<size_t> conducting;
    for (size_t index : stage.devices)
        if (conducts(cell.netlist.devices[index], values))
            conducting.push_back(index);

    // every device on some simple path from the output to the rail
    std::set<size_t> onPath;
    std::vector<size_t> trail;
    std::set<std::string> visited = {stage.output};
    std::function<void(const std::string&)> walk = [&](const std::string& net) {
        for (size_t index : conducting) {
            std::string next = acrossChannel(cell.netlist.devices[index], net);
            if (next.empty())
                continue;
            if (next == rail) {
                onPath.insert(trail.begin(), trail.end());
                onPath.insert(index);
                continue;
            }
            if (next == other || visited.count(next))
                continue;
            visited.insert(next);
            trail.push_back(index);
            walk(next);
            trail.pop_back();
            visited.erase(next);
        }
    };
    walk(stage.output);
    if (onPath.empty())
        throw Error(cell.netlist.name + ": " + what + " does not conduct");

    // levels from the rail up: the devices at each net, which must all lead to one next net
    ConductingPath path;
    std::set<size_t> used;
    std::string net = rail;
    while (net != stage.output) {
        std::vector<size_t> level;
        std::string next;
        for (size_t index : onPath) {
            if (used.count(index))
                continue;
            std::string far = acrossChannel(cell.netlist.devices[index], net);
            if (far.empty())
                continue;
            if (!next.empty() && far != next)
                throw Error(cell.netlist.name + ": " + what + " is not a series chain of parallel devices");
            next = far;
            level.push_back(index);
        }
        if (level.empty())
            throw Error(cell.netlist.name + ": " + what + " is not a series chain of parallel devices");
        used.insert(level.begin(), level.end());
        path.levels.push_back(level);
        path.nets.push_back(next);
        net = next;
    }
    if (used.size() != onPath.size())
        throw Error(cell.netlist.name + ": " + what + " is not a series chain of parallel devices");
    return path;
}

device::KindName pathKind(const CellAnalysis& cell, const ConductingPath& path, const std::string& input,
                          const std::string& what)
{
    device::KindName kind;
    kind.height = static_cast<int>(path.levels.size());
    kind.position = 0;
    std::string type;
    for (size_t level = 0; level < path.levels.size(); ++level)
        for (size_t index : path.levels[level]) {
            const Device& device = cell.netlist.devices[index];
            std::string name = deviceKindName(device.model);
            if (!type.empty() && name != type)
                throw Error(cell.netlist.name + ": " + what + " mixes NMOS and PMOS devices");
            type = name;
            if (device.gate != input)
                continue;
            if (kind.position != 0 && kind.position != static_cast<int>(level) + 1)
                throw Error(cell.netlist.name + ": " + input + " gates more than one level of " + what);
            kind.position = static_cast<int>(level) + 1;
        }
    if (kind.position == 0)
        throw Error(cell.netlist.name + ": " + input + " gates no device of " + what);
    kind.type = type == "nmos" ? device::Type::Nmos : device::Type::Pmos;
    return kind;
}

std::vector<std::string> switchedKinds(const CellAnalysis& cell)
{
    std::set<std::string> kinds;
    for (const Stage& stage : cell.stages) {
        for (const std::string& input : stage.inputs) {
            std::vector<std::string> others;
            for (const std::string& name : stage.inputs)
                if (name != input)
                    others.push_back(name);
            // Every setting of the stage's other inputs, inner nets too: a state the cell never
            // reaches only repeats a kind, and one where the stage floats or fights is passed over.
            for (auto values : allVectors(others)) {
                bool output[2];
                bool defined = true;
                for (int level = 0; level < 2 && defined; ++level) {
                    values[input] = level == 1;
                    std::set<std::string> reached = reachable(cell, stage.devices, stage.output, values);
                    bool up = reached.count(cell.supply) > 0, down = reached.count(cell.ground) > 0;
                    defined = up != down;
                    output[level] = up;
                }
                if (!defined || output[0] == output[1])
                    continue;
                for (int level = 0; level < 2; ++level) {
                    values[input] = level == 1;
                    const std::string& rail = output[level] ? cell.supply : cell.ground;
                    std::string what = std::string(output[level] ? "pull-up" : "pull-down") + " of " + stage.output +
                                       " switched by " + input;
                    ConductingPath path = findConductingPath(cell, stage, rail, values, what);
                    kinds.insert(pathKind(cell, path, input, what).text());
                }
            }
        }
    }
    return {kinds.begin(), kinds.end()};
}

bool CellAnalysis::evaluate(const std::string& output, const std::map<std::string, bool>& values) const
{
    auto it = functions.find(output);
    if (it == functions.end())
        throw Error(netlist.name + ": no output " + output);
    return it->second.evaluate(values);
}

std::map<std::string, bool> CellAnalysis::conduct(const std::map<std::string, bool>& inputs) const
{
    std::map<std::string, bool> values = inputs;
    for (const Stage& stage : stages) {
        std::set<std::string> reached = reachable(*this, stage.devices, stage.output, values);
        bool up = reached.count(supply) > 0;
        bool down = reached.count(ground) > 0;
        if (up == down)
            throw Error(netlist.name + ": stage " + stage.output + (up ? " fights" : " floats") + " at " +
                        describe(inputs));
        values[stage.output] = up;
    }
    return values;
}

const Stage& CellAnalysis::stageOf(const std::string& net) const
{
    for (const Stage& stage : stages)
        if (stage.output == net)
            return stage;
    throw Error(netlist.name + ": no stage drives " + net);
}

std::string CellAnalysis::timingSense(const std::string& input, const std::string& output) const
{
    bool positive = false, negative = false;
    for (const Arc& arc : arcs) {
        if (arc.input != input || arc.output != output)
            continue;
        (arc.inputEdge == arc.outputEdge ? positive : negative) = true;
    }
    if (!positive && !negative)
        throw Error(netlist.name + ": no arc from " + input + " to " + output);
    if (positive && negative)
        return "non_unate";
    return positive ? "positive_unate" : "negative_unate";
}

CellAnalysis analyzeCell(const Subcircuit& netlist)
{
    CellAnalysis cell;
    cell.netlist = netlist;
    for (const std::string& port : netlist.ports) {
        if (port == "VDD" || port == "VSS")
            continue;
        bool channel = false, gate = false;
        for (const Device& device : netlist.devices) {
            channel = channel || device.drain == port || device.source == port;
            gate = gate || device.gate == port;
        }
        if (channel)
            cell.outputs.push_back(port);
        else if (gate)
            cell.inputs.push_back(port);
        else
            throw Error(netlist.name + ": port " + port + " connects to nothing");
    }
    if (std::find(netlist.ports.begin(), netlist.ports.end(), "VDD") == netlist.ports.end() ||
        std::find(netlist.ports.begin(), netlist.ports.end(), "VSS") == netlist.ports.end())
        throw Error(netlist.name + ": ports lack VDD or VSS");
    if (cell.outputs.empty() || cell.inputs.empty())
        throw Error(netlist.name + ": no input or no output port");

    findStages(cell);
    findFunctions(cell);
    findArcs(cell);
    return cell;
}

std::optional<InnerSplit> innerSplit(const device::KindName& path)
{
    if (path.position >= path.height)
        return std::nullopt;
    InnerSplit split;
    split.first = static_cast<size_t>(path.position - 1);
    split.level = static_cast<size_t>(path.height - 2);
    split.lower = {path.type, path.height - 1, path.position};
    split.upper = {path.type, 1, 1};
    return split;
}

namespace {

// The net that the output reaches through devices on both before and after the edge, where it lies
// on neither path. None when there is no such net; an error for a structure that a single side node
// cannot stand for.
std::optional<SideNode> sideNode(const CellAnalysis& cell, const Stage& stage, const Arc& arc,
                                 const std::map<std::string, bool>& before, const std::map<std::string, bool>& after,
                                 const std::set<std::string>& pathNets, const DeviceKinds& kinds, double vdd,
                                 std::vector<std::string>& derivedFrom)
{
    const std::string what = "the side net of " + arc.input + " to " + arc.output;
    auto fail = [&](const std::string& why) { return Error(cell.netlist.name + ": " + what + " " + why); };
    std::vector<size_t> held;
    for (size_t index : stage.devices) {
        const Device& device = cell.netlist.devices[index];
        if (conducts(device, before) && conducts(device, after))
            held.push_back(index);
    }

    std::vector<size_t> joining;
    std::set<std::string> joined;
    for (size_t index : held) {
        std::string other = acrossChannel(cell.netlist.devices[index], stage.output);
        if (other.empty() || isSupply(cell, other) || pathNets.count(other))
            continue;
        joining.push_back(index);
        joined.insert(other);
    }
    if (joined.empty())
        return std::nullopt;
    if (joined.size() > 1)
        throw Error(cell.netlist.name + ": " + std::to_string(joined.size()) + " side nets hang on the output of " +
                    arc.input + " to " + arc.output + ", and the solver keeps one");
    const std::string net = *joined.begin();

    // Nets behind it through held devices follow it and add their charge
    std::set<std::string> behind = {net};
    std::vector<std::string> open = {net};
    while (!open.empty()) {
        std::string at = open.back();
        open.pop_back();
        for (size_t index : held) {
            std::string other = acrossChannel(cell.netlist.devices[index], at);
            if (other.empty() || other == stage.output)
                continue;
            if (isSupply(cell, other) || pathNets.count(other))
                throw fail("reaches " + other + " through devices that stay on");
            if (behind.insert(other).second)
                open.push_back(other);
        }
    }

    std::string type = deviceKindName(cell.netlist.devices[joining.front()].model);
    for (size_t index : joining)
        if (deviceKindName(cell.netlist.devices[index].model) != type)
            throw fail("joins the output through NMOS and PMOS devices together");
    const std::string rail = type == "nmos" ? cell.ground : cell.supply;
    std::vector<size_t> leaking;
    for (size_t index : stage.devices) {
        const Device& device = cell.netlist.devices[index];
        bool touches = behind.count(device.drain) || behind.count(device.source);
        if (!touches || std::find(held.begin(), held.end(), index) != held.end())
            continue;
        bool toRail = (behind.count(device.drain) && device.source == rail) ||
                      (behind.count(device.source) && device.drain == rail);
        bool switching = conducts(device, before) || conducts(device, after);
        if (!toRail || switching || deviceKindName(device.model) != type)
            throw fail("has " + device.name + ", which is neither on nor an off " + type + " to " + rail);
        leaking.push_back(index);
    }

    SideNode side;
    side.net = net;
    side.joinKind = kindNamed(kinds, type, cell, what);
    side.leakKind = side.joinKind;
    side.join = combine(cell, joining, what);
    if (!leaking.empty())
        side.leak = combine(cell, leaking, what);
    for (const std::string& each : behind) {
        side.capacitance += nodeCapacitance(cell, kinds, each);
        side.nets.push_back(each);
    }
    // The joining device's source is the output or the node, both off its rail, so it takes the
    // body coefficient of the two-high stack's upper device
    std::string stack = type + "2_1";
    device::SizedLaw single = side.joinKind.law.at(side.join);
    side.body = bodyCoefficient(single, single, kindNamed(kinds, stack, cell, what).law.at(side.join), vdd);
    derivedFrom.push_back(type);
    derivedFrom.push_back(stack);
    return side;
}

}  // namespace

std::optional<InnerSplit> prechargedSplit(const device::KindName& path)
{
    if (path.height < 2 || path.position != path.height)
        return std::nullopt;
    InnerSplit split;
    split.first = 0;
    split.level = static_cast<size_t>(path.height - 2);
    split.lower = {path.type, path.height - 1, 1};
    split.upper = {path.type, 1, 1};
    return split;
}

SwitchingPair switchingPair(const CellAnalysis& cell, const Arc& arc, const DeviceKinds& kinds,
                            const UnequalLaws& unequalLaws, double vdd)
{
    if (!arc.singleStage)
        throw Error(cell.netlist.name + ": arc " + arc.input + " to " + arc.output +
                    " crosses stages; chains are not built");
    const Stage& stage = cell.stageOf(arc.output);

    std::map<std::string, bool> before = arc.sideState, after = arc.sideState;
    before[arc.input] = arc.inputEdge == timing::Edge::Fall;
    after[arc.input] = arc.inputEdge == timing::Edge::Rise;
    bool falling = arc.outputEdge == timing::Edge::Fall;

    // The opening path conducts after the edge, the closing path before it. Each is the stack kind
    // of its height and switching position, or a single device.
    std::string label = arc.input + " to " + arc.output;
    std::string downWhat = "pull-down of " + label, upWhat = "pull-up of " + label;
    ConductingPath down = findConductingPath(cell, stage, cell.ground, falling ? after : before, downWhat);
    ConductingPath up = findConductingPath(cell, stage, cell.supply, falling ? before : after, upWhat);

    // A two-level path of unequal levels takes the law that the model holds for it.
    std::vector<std::string> derivedFrom;
    auto pathDevice = [&](const ConductingPath& path, const std::string& what, device::DeviceKind& kind,
                          device::Geometry& geometry) {
        std::string kindName = pathKind(cell, path, arc.input, what).text();
        kind = kindNamed(kinds, kindName, cell, what);
        std::optional<UnequalStack> unequal = unequalStack(cell, path, arc.input, what);
        if (!unequal) {
            geometry = pathGeometry(cell, path, what);
            return;
        }
        std::string name = device::unequalName(cell.netlist.name, kindName);
        auto found = std::find_if(unequalLaws.begin(), unequalLaws.end(),
                                  [&](const device::UnequalLaw& law) { return law.name() == name; });
        if (found == unequalLaws.end())
            throw Error(cell.netlist.name + ": " + what + " needs the unequal law " + name +
                        ", which the model lacks; `make models` writes it");
        requireFittedLevels(*found, *unequal, what, "the model");
        derivedFrom.push_back(name);
        kind.law = found->law;
        geometry = unequal->switching();
    };

    SwitchingPair pair;
    pair.vdd = vdd;
    pathDevice(down, downWhat, pair.pullDownKind, pair.pullDown);
    pathDevice(up, upWhat, pair.pullUpKind, pair.pullUp);
    pair.derivedFrom = derivedFrom;

    // A path that switches below its top device keeps the net under that device as a node of its
    // own, because it sits well away from both rails during the edge: precharged through the top
    // device before a fall, and charged by the output after a rise. The nets between it and the
    // switching device's drain follow it through fully-on devices and add their charge to it.
    auto innerNode = [&](const ConductingPath& path, const device::DeviceKind& whole,
                         const std::string& what) -> std::optional<InnerNode> {
        std::optional<InnerSplit> split = innerSplit(pathKind(cell, path, arc.input, what));
        if (!split)
            return std::nullopt;
        InnerNode inner;
        inner.lowerKind = kindNamed(kinds, split->lower.text(), cell, what);
        inner.upperKind = kindNamed(kinds, split->upper.text(), cell, what);
        inner.geometry = pathGeometry(cell, path, what);
        inner.net = path.nets[split->level];
        for (size_t level = split->first; level <= split->level; ++level)
            inner.capacitance += nodeCapacitance(cell, kinds, path.nets[level]);
        for (size_t index : path.levels[split->first]) {
            const Device& device = cell.netlist.devices[index];
            if (device.gate == arc.input)
                inner.millerCapacitance +=
                    device::millerCapacitance(kindOf(kinds, device).capacitance, geometryOf(device));
        }
        inner.body = bodyCoefficient(inner.lowerKind.law.at(inner.geometry), inner.upperKind.law.at(inner.geometry),
                                     whole.law.at(inner.geometry), vdd);
        return inner;
    };
    pair.pullDownInner = innerNode(down, pair.pullDownKind, downWhat);
    pair.pullUpInner = innerNode(up, pair.pullUpKind, upWhat);

    // A path that switches at its top device keeps the net under it. The gate couples into that net
    // through the switching device's gate charge that does not go to its drain.
    auto prechargedNode = [&](const ConductingPath& path, const device::DeviceKind& whole,
                              const std::string& what) -> std::optional<PrechargedNode> {
        // A path of unequal levels keeps the law of its own, which holds no such node.
        std::optional<InnerSplit> split = prechargedSplit(pathKind(cell, path, arc.input, what));
        if (!split || unequalStack(cell, path, arc.input, what))
            return std::nullopt;
        PrechargedNode node;
        node.lowerKind = kindNamed(kinds, split->lower.text(), cell, what);
        node.upperKind = kindNamed(kinds, split->upper.text(), cell, what);
        node.geometry = pathGeometry(cell, path, what);
        node.net = path.nets[split->level];
        // The fully-on levels below divide the node's level about evenly, so a net that many
        // levels above the rail follows that share of it.
        for (size_t level = split->first; level <= split->level; ++level)
            node.capacitance += nodeCapacitance(cell, kinds, path.nets[level]) * static_cast<double>(level + 1) /
                                static_cast<double>(split->level + 1);
        for (size_t index : path.levels.back()) {
            const Device& device = cell.netlist.devices[index];
            if (device.gate != arc.input)
                continue;
            const device::CapacitanceModel& model = kindOf(kinds, device).capacitance;
            node.couplingCapacitance +=
                device::gateCapacitance(model, geometryOf(device)) - device::millerCapacitance(model, geometryOf(device));
        }
        node.body = prechargedBody(node.lowerKind.law.at(node.geometry), node.upperKind.law.at(node.geometry),
                                   whole.law.at(node.geometry), vdd);
        pair.derivedFrom.push_back(node.lowerKind.name);
        pair.derivedFrom.push_back(node.upperKind.name);
        return node;
    };
    pair.pullDownPrecharged = prechargedNode(down, pair.pullDownKind, downWhat);
    pair.pullUpPrecharged = prechargedNode(up, pair.pullUpKind, upWhat);

    pair.outputCapacitance = nodeCapacitance(cell, kinds, stage.output);
    // The switching input's devices on the output also couple their gate swing into it through the
    // whole drain-to-gate transcapacitance.
    for (const Device& device : cell.netlist.devices)
        if (device.gate == arc.input && (device.drain == stage.output || device.source == stage.output))
            pair.millerCapacitance += device::millerCapacitance(kindOf(kinds, device).capacitance, geometryOf(device));

    // Any other inner node of the opening path that the output reached before the edge sits near
    // the output's old level, and the opening path moves its charge with the output's.
    const ConductingPath& opening = falling ? down : up;
    const std::optional<InnerNode>& openingInner = falling ? pair.pullDownInner : pair.pullUpInner;
    std::optional<InnerSplit> kept;
    if (openingInner)
        kept = innerSplit(pathKind(cell, opening, arc.input, falling ? downWhat : upWhat));
    std::set<std::string> joined = reachable(cell, stage.devices, stage.output, before);
    for (size_t level = 0; level + 1 < opening.nets.size(); ++level)
        if (!(kept && level >= kept->first && level <= kept->level) && joined.count(opening.nets[level]))
            pair.outputCapacitance += nodeCapacitance(cell, kinds, opening.nets[level]);

    // A net that hangs on the output off both paths gives up or takes its charge late in the edge,
    // when the device that joins them turns on, so it is kept as a node of its own too.
    std::set<std::string> pathNets(down.nets.begin(), down.nets.end());
    pathNets.insert(up.nets.begin(), up.nets.end());
    pair.side = sideNode(cell, stage, arc, before, after, pathNets, kinds, vdd, pair.derivedFrom);

    // Each net's place among the kept nodes, for the devices held on through the edge
    using Node = HeldChannel::Node;
    std::map<std::string, HeldChannel::End> places;
    places[cell.supply] = {Node::Supply, 1.0};
    places[cell.ground] = {Node::Ground, 1.0};
    for (size_t level = 0; level + 1 < opening.nets.size(); ++level)
        if (!(kept && level >= kept->first && level <= kept->level) && joined.count(opening.nets[level]))
            places[opening.nets[level]] = {Node::Output, 1.0};
    auto placeKept = [&](const ConductingPath& path, const std::string& what, Node node, bool inner, bool precharged) {
        device::KindName kind = pathKind(cell, path, arc.input, what);
        if (inner)
            if (std::optional<InnerSplit> split = innerSplit(kind))
                for (size_t level = split->first; level <= split->level; ++level)
                    places[path.nets[level]] = {node, 1.0};
        if (precharged)
            if (std::optional<InnerSplit> split = prechargedSplit(kind))
                for (size_t level = split->first; level <= split->level; ++level)
                    places[path.nets[level]] = {node, static_cast<double>(level + 1) / static_cast<double>(split->level + 1)};
    };
    placeKept(down, downWhat, Node::PullDown, pair.pullDownInner.has_value(), pair.pullDownPrecharged.has_value());
    placeKept(up, upWhat, Node::PullUp, pair.pullUpInner.has_value(), pair.pullUpPrecharged.has_value());
    if (pair.side)
        for (const std::string& net : pair.side->nets)
            places[net] = {Node::Side, 1.0};
    places[stage.output] = {Node::Output, 1.0};

    for (size_t index : stage.devices) {
        const Device& device = cell.netlist.devices[index];
        if (!conducts(device, before) || !conducts(device, after))
            continue;
        auto drain = places.find(device.drain), source = places.find(device.source);
        if (drain == places.end() || source == places.end() ||
            (isSupply(cell, device.drain) && isSupply(cell, device.source)))
            continue;
        HeldChannel held;
        held.name = device.name;
        held.kind = kindOf(kinds, device);
        held.geometry = geometryOf(device);
        held.ends[0] = drain->second;
        held.ends[1] = source->second;
        // A source off the rail raises the threshold as the kept node's upper part does
        bool pmos = held.kind.type == device::Type::Pmos;
        const auto& inner = pmos ? pair.pullUpInner : pair.pullDownInner;
        const auto& precharged = pmos ? pair.pullUpPrecharged : pair.pullDownPrecharged;
        if (inner)
            held.body = inner->body;
        else if (precharged)
            held.body = precharged->body;
        else if (pair.side && pair.side->joinKind.type == held.kind.type)
            held.body = pair.side->body;
        pair.held.push_back(held);
    }
    return pair;
}

double pinCapacitance(const CellAnalysis& cell, const std::string& pin, const DeviceKinds& kinds)
{
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
        throw Error(cell.netlist.name + ": no input pin " + pin);
    // The output swings against the input, so the gate-drain charge of a device on a stage
    // output counts twice over the swing.
    std::set<std::string> outputs;
    for (const Stage& stage : cell.stages)
        outputs.insert(stage.output);
    double total = 0.0;
    for (const Device& device : cell.netlist.devices) {
        if (device.gate != pin)
            continue;
        const device::CapacitanceModel& model = kindOf(kinds, device).capacitance;
        device::Geometry geometry = geometryOf(device);
        total += device::gateCapacitance(model, geometry);
        if (outputs.count(device.drain) || outputs.count(device.source))
            total += device::millerCapacitance(model, geometry);
    }
    return total;
}

std::string whenCondition(const std::map<std::string, bool>& state)
{
    std::string text;
    for (const auto& [name, value] : state)
        text += (text.empty() ? "" : "&") + std::string(value ? "" : "!") + name;
    return text;
}

std::string sdfCondition(const std::map<std::string, bool>& state)
{
    std::string text;
    for (const auto& [name, value] : state)
        text += (text.empty() ? "" : " && ") + name + " == 1'b" + (value ? "1" : "0");
    return text;
}

}  // namespace ec::cell
