#pragma once

#include "report/unmet.h"

#include "cell/reduce.h"
#include "core/corner.h"
#include "device/model_file.h"
#include "spice/runner.h"
#include "timing/arc_deck.h"
#include "timing/calibrate.h"

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ec::timing {

// Cells whose every arc reduces to a switching pair today. The others stand on signoff/pending.
const std::vector<std::string>& builtCells();
// The cells of a --cells list, or every built cell for an empty one, each passed by requireBuilt.
std::vector<std::string> cellList(const std::string& option, const std::string& pendingPath = "signoff/pending");

// Error for a name that is not one of the covered cells, listing them, and for a cell that is not
// built yet, naming its row of the pending list (or saying it has none); nothing for a built cell.
void requireBuilt(const std::string& cellName, const std::string& pendingPath);

// What every command of one corner reads: the model file, the kit's thresholds and the kinds.
struct CornerData {
    Corner corner;
    Thresholds thresholds;
    device::DeviceModel model;
    std::string modelHash;   // SHA-256 of the model file's text
    cell::DeviceKinds kinds;
};

// Error for a model file of another corner, or one whose kit stamp or fitting-code hash differs
// from the build's.
CornerData loadCorner(const std::string& cornerName, const std::string& buildDir = "build");

// Error naming the device, its value and the range, for a device whose finger width or length lies
// outside the geometries that the device laws were fitted on.
void requireFittedGeometry(const cell::Subcircuit& netlist);

// Our netlist copy of a cell and its analysis, with its geometry checked.
cell::CellAnalysis loadCell(const std::string& cellName, const std::string& buildDir = "build");

// Key of one transition: cell, input, output, side state and output edge.
std::string transitionKey(const std::string& cell, const cell::Arc& arc);

// Ratio of the output stage's pull-down width to inv_1's 0.74 um.
double driveMultiple(const cell::SwitchingPair& pair);

ArcTiming evaluateArc(const cell::SwitchingPair& pair, const cell::Arc& arc, const Factors& factors,
                      const ArcPoint& point, const CornerData& data);

// The slowest of several side states, taken figure by figure: the largest delay and the largest
// slew, at the driving point and at the far node, each from whichever state gives it. Error for an
// empty list.
ArcTiming slowestTiming(const std::vector<ArcTiming>& timings);

// Levels before the edge, in V, of the nets that a transition's stage keeps: the opening path's
// inner or precharged node and the side node, from ngspice's operating point of the cell.
struct RestLevels {
    std::optional<double> opening, side;
};

// The nets that RestLevels measures for one transition, empty where the stage keeps no such node.
struct RestNets {
    std::string opening, side;
    std::vector<std::string> list() const;
};
RestNets restNets(const cell::SwitchingPair& pair, const cell::Arc& arc);
// The levels of a rest deck (arc_deck.h) that printed the nets of `nets.list()` in order.
RestLevels readRestLevels(const RestNets& nets, const spice::DeckResult& result);
// Puts the levels on the pair's kept nodes. Error for a kept node without a level or a level
// without its node, naming `where`.
void applyRestLevels(cell::SwitchingPair& pair, const cell::Arc& arc, const RestLevels& levels,
                     const std::string& where);

// One line per transition in build/calibration/<corner>.cal.
struct CalibrationRow {
    std::string key;
    Factors factors;
    std::vector<std::string> onBound;
    double worstPercent = 0.0;
    RestLevels rest;
};

std::string calibrationPath(const std::string& cornerName, const std::string& buildDir = "build");
// The header names the SHA-256 of the model file that the factors were fitted on.
void writeCalibration(const std::string& path, const std::string& cornerName,
                      const std::vector<CalibrationRow>& rows, const std::string& command,
                      const std::string& modelHash);
std::map<std::string, CalibrationRow> readCalibration(const std::string& path);
// The model hash of a calibration file's header; Error when it has none.
std::string calibrationModelHash(const std::string& path);
// The rows of a calibration file fitted on the model file that `data` was read from; Error naming
// both files when its header names another model.
std::map<std::string, CalibrationRow> loadCalibration(const std::string& path, const CornerData& data);

// Where a subset or probe run writes instead of `path`, so the corner's own outputs stay as they
// were: build/calibration/tt_1p20V_27C.subset.cal for build/calibration/tt_1p20V_27C.cal.
std::string subsetPath(const std::string& path);

// Recalibrated factors against committed ones: kdrive, km and kout within 2% of the committed
// value, dvth within 2% of its allowed span, and each rest level within 1 mV. One line per figure
// that misses; empty when all agree.
std::vector<std::string> compareFactors(const CalibrationRow& fresh, const CalibrationRow& committed);

// One transition for each kind that opens in some transition, the first of each in the given
// order, as the CI sample recalibrates them.
std::vector<size_t> sampleTransitions(const std::vector<std::string>& openingKinds);

// The transitions of one cell that the unseen gate runs at a sampled corner, in order: the sample
// above, every transition with filed points and every one that `named` holds true for.
std::vector<size_t> gateSample(const std::vector<std::string>& keys, const std::vector<std::string>& openingKinds,
                               const std::vector<std::string>& filed,
                               const std::function<bool(const std::string&)>& named);

// True when signoff/pending leaves `cell` out at `corner` in a row whose reason names `transition`.
bool pendingNames(const std::vector<report::PendingRow>& pending, const std::string& cell, const std::string& corner,
                  const std::string& transition);

// Transition keys from a comma-separated list. A key's side state holds commas of its own
// ("sg13g2_a21oi_1/A1:Y/A2=1,B1=0/rise"), so a piece without the "input:output" colon continues
// the key before it. Error for an empty list or a first piece that is no key.
std::vector<std::string> splitTransitionKeys(const std::string& list);

// The reason of the row that leaves `cell` out at `corner` for a miss that signoff measured and our
// own gates do not see, a row whose reason starts with "signoff arcs:"; empty when there is none.
// Such a cell stays out until the unmet run, which judges it again in every CI run, shows it passing.
std::string signoffMiss(const std::vector<report::PendingRow>& pending, const std::string& cell,
                        const std::string& corner);

// One line for each transition of `cell` whose calibration ended with a factor on its bound, with
// the factors; empty when none did.
std::vector<std::string> boundLines(const std::map<std::string, CalibrationRow>& rows, const std::string& cell);

// One line for each kind whose law missed its bound when the model was written, with its figure:
// the pair's kinds, those of its inner nodes' parts and those a path's law was fitted from. Empty
// when none did.
std::vector<std::string> missedKinds(const cell::SwitchingPair& pair, const device::DeviceModel& model);

// The kind that conducts the output's edge: the pull-down's for a fall, the pull-up's for a rise.
std::string openingKind(const cell::SwitchingPair& pair, const cell::Arc& arc);

// Transitions of a cell's arcs whose setup for ngspice uses our netlist copy.
ArcSetup arcSetup(const cell::CellAnalysis& cell, const cell::Arc& arc, const CornerData& data);

}  // namespace ec::timing
