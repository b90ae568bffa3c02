#pragma once

#include "core/corner.h"
#include "device/law.h"

#include <map>
#include <string>
#include <vector>

namespace ec::device {

// The law of one two-level path of unequal levels in a cell (B1's pull-up in a21oi_1 with A1 and
// A2 low), fitted at the switching level's geometry to ngspice of the cell's own devices of the
// path. Its entry in the model file is named CELL:KIND:unequal.
struct UnequalLaw {
    std::string cell;        // sg13g2_a21oi_1
    std::string kind;        // the path's kind, pmos2_2
    Geometry lower, upper;   // the levels from the rail up, each level's devices together
    CurrentLaw law;

    std::string name() const;
    const Geometry& switching() const;   // the level that the kind's position names
};

// "sg13g2_a21oi_1:pmos2_2:unequal"
std::string unequalName(const std::string& cell, const std::string& kind);

struct DeviceModel {
    std::string corner;
    std::string kitStamp;
    std::string codeHash;   // of the fitting code that wrote it
    std::vector<DeviceKind> kinds;
    std::vector<UnequalLaw> unequal;
    // Kinds and unequal laws whose playback missed the bound in the extraction that wrote the file, with the figure
    std::map<std::string, std::string> missed;
    std::string path;       // the file it was read from, for errors
    int lines = 0;

    // Throws Error, with the file and its last line, when the model holds no kind of that name.
    const DeviceKind& kind(const std::string& name) const;
    // Throws Error, with the file and its last line, naming the entry and `make models`, when the
    // model holds no law for that cell's path of that kind.
    const UnequalLaw& unequalLaw(const std::string& cell, const std::string& kind) const;
};

// One `name value unit` line per parameter under '#' header lines (corner, kit stamp, fitting code
// hash, command, and one `missed NAME figure` line per kind or unequal law that missed). Stack kinds
// carry the law only, single devices the law and their capacitances. An unequal law follows the
// kinds with its levels (lower_width, lower_fingers, upper_width, upper_fingers, length) and the
// law's parameters.
std::string formatModelFile(const DeviceModel& model, const std::string& command);
void writeModelFile(const std::string& path, const DeviceModel& model, const std::string& command);

// A missing parameter, an unknown name, a bad number or a wrong unit throws Error with file:line.
DeviceModel parseModelFile(const std::string& text, const std::string& path);
DeviceModel readModelFile(const std::string& path);

// A fresh law is the committed one when its current lies within this share of the playback bound of
// the committed law's at every point of the bias grid, and its capacitances within this share of
// their own. Repeated fits on one host agree to the digit, but an extraction at tt_1p20V_27C on
// another host gave parameters about 1e-11 apart from the committed ones.
constexpr double kReproduction = 1e-6;

// One line for each kind of `fresh` that differs from the kind of the same name in `committed` by
// more than kReproduction anywhere on the corner's bias grid of the swept geometries, naming the
// point, or that `committed` lacks. Empty when every kind of `fresh` agrees with its committed copy.
std::vector<std::string> differingKinds(const DeviceModel& fresh, const DeviceModel& committed, const Corner& corner);

// The names of `wanted` that the model lacks.
std::vector<std::string> missingKinds(const DeviceModel& model, const std::vector<std::string>& wanted);

}  // namespace ec::device
