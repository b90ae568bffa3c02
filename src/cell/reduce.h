#pragma once

#include "cell/netlist.h"
#include "cell/stage.h"
#include "device/kind.h"
#include "device/law.h"
#include "device/model_file.h"
#include "timing/waveform.h"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ec::cell {

// Boolean expression over net names, printed in Liberty syntax.
struct Expr {
    enum class Op { Var, Not, And, Or };
    Op op = Op::Var;
    std::string name;
    std::vector<Expr> operands;

    static Expr var(const std::string& name);
    static Expr negate(Expr operand);   // folds a double negation
    static Expr join(Op op, std::vector<Expr> operands);  // flattens nested And or Or

    bool evaluate(const std::map<std::string, bool>& values) const;
    std::string liberty() const;

    // Reads a Liberty function: ! and ' for not, & * or a space for and, | and + for or, and
    // parentheses. Error on any other character, an unbalanced parenthesis or a missing operand.
    static Expr parseLiberty(const std::string& text);
};

// Channel-connected devices between the supplies and one output net.
struct Stage {
    std::string output;
    std::vector<std::string> inputs;     // gate nets, in order of first use
    std::vector<size_t> devices;         // indices into Subcircuit::devices
    std::vector<std::string> internal;   // nets joining devices of the stage only
    Expr function;                       // of `inputs`, checked against conduction
};

struct Arc {
    std::string input, output;
    std::map<std::string, bool> sideState;   // every other input of the cell
    timing::Edge inputEdge = timing::Edge::Rise;
    timing::Edge outputEdge = timing::Edge::Fall;
    bool singleStage = false;                // the input gates the output's own stage
};

struct CellAnalysis {
    Subcircuit netlist;
    std::string supply = "VDD", ground = "VSS";
    std::vector<std::string> inputs, outputs;   // in port order
    std::vector<Stage> stages;                  // in order of evaluation
    std::map<std::string, Expr> functions;      // output port -> function of the inputs
    std::vector<Arc> arcs;                      // per output, input, side state, edge

    bool evaluate(const std::string& output, const std::map<std::string, bool>& inputs) const;
    // Every stage output's level found by conduction alone, stage after stage: high when the output
    // reaches the supply through conducting devices. Error when a stage reaches both rails or neither.
    std::map<std::string, bool> conduct(const std::map<std::string, bool>& inputs) const;
    const Stage& stageOf(const std::string& net) const;
    // positive_unate, negative_unate or non_unate over every side state
    std::string timingSense(const std::string& input, const std::string& output) const;
};

CellAnalysis analyzeCell(const Subcircuit& netlist);

// The conducting path from a stage output to a rail in one input state, as levels from the rail up,
// each the devices that conduct in parallel there. Devices that conduct but lead nowhere (an inner
// node whose way to the rail is off) are not part of it.
struct ConductingPath {
    std::vector<std::vector<size_t>> levels;  // indices into Subcircuit::devices
    std::vector<std::string> nets;            // the net above each level; the last is the output
};

// Error when nothing conducts, or the conducting devices are not a series chain of parallel groups.
ConductingPath findConductingPath(const CellAnalysis& cell, const Stage& stage, const std::string& rail,
                                  const std::map<std::string, bool>& values, const std::string& what);

// The devices of one level together: widths and fingers add. Error when their lengths differ.
device::Geometry levelGeometry(const CellAnalysis& cell, const std::vector<size_t>& devices, const std::string& what);

// The kind of a path switched by `input`: its type, height and the level of the input's devices.
device::KindName pathKind(const CellAnalysis& cell, const ConductingPath& path, const std::string& input,
                          const std::string& what);

// Every kind that a single input change of one of the cell's stages switches through, opening or
// closing, sorted by name.
std::vector<std::string> switchedKinds(const CellAnalysis& cell);

// Keyed by kind name: "nmos", "pmos", "nmos2_1" and so on.
using DeviceKinds = std::map<std::string, device::DeviceKind>;
// The laws of the cells' paths of unequal levels, as the model holds them.
using UnequalLaws = std::vector<device::UnequalLaw>;

// A path that switches below its top level is solved through one inner node, the net under the
// top level. The levels below it are the stack kind one level shorter with the same switching
// position (or the single device), and the top level is a single device that is fully on. The nets
// from the switching device's drain up to the kept one are joined by fully-on devices and counted
// on it. `first` and `level` index ConductingPath::nets. None for a single device and for a path
// that switches at its top level.
struct InnerSplit {
    size_t first = 0, level = 0;
    device::KindName lower, upper;
};
std::optional<InnerSplit> innerSplit(const device::KindName& path);

// A path that switches at its top level above others keeps the net under the switching device. The
// levels below it are the stack kind one level shorter at full gate drive (or the single device),
// and the switching device is the single kind. The nets below the kept one are counted on it by
// their share of its level. None for a single device and for a path that switches below its top
// level.
std::optional<InnerSplit> prechargedSplit(const device::KindName& path);

// Equivalent devices and node capacitances of a single-stage arc. A path of several levels is the
// stack kind of its height and switching position, with one device's geometry, and keeps the node
// that innerSplit or prechargedSplit names. The other inner nodes of the opening path that the output reached before
// the edge add their capacitance to the output's. A two-level path of unequal levels keeps its
// kind's name and takes its own law from `unequal` at the switching level's geometry, and it is an
// error when that law is missing or was fitted on other levels. A net that the output reaches
// through devices on before and after the edge, off both paths, is kept as the side node.
SwitchingPair switchingPair(const CellAnalysis& cell, const Arc& arc, const DeviceKinds& kinds,
                            const UnequalLaws& unequal, double vdd);

// Gate area plus both overlaps of every device gated by `pin`, in F.
double pinCapacitance(const CellAnalysis& cell, const std::string& pin, const DeviceKinds& kinds);

// Side state as a Liberty `when` ("B&!C") and as an SDF condition ("B == 1'b1 && C == 1'b0").
// Both are empty for a cell with one input.
std::string whenCondition(const std::map<std::string, bool>& state);
std::string sdfCondition(const std::map<std::string, bool>& state);

}  // namespace ec::cell
