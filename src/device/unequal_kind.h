#pragma once

#include "cell/unequal_stack.h"
#include "core/corner.h"
#include "device/extract.h"
#include "device/model_file.h"
#include "device/unequal_playback.h"
#include "spice/runner.h"

#include <future>
#include <string>
#include <vector>

namespace ec::device {

// Instance lines of the cell's own devices of an unequal path between the rail (s) and the output
// (d): the switching input's gates on g, the other gates on a node held at the full supply, and
// every bulk on the rail, as in the cell.
std::string unequalDeviceLines(const cell::CellAnalysis& cell, const cell::UnequalPath& path, double vdd);

// One path of unequal levels of a covered cell with its law, fitted or committed.
struct UnequalCase {
    cell::CellAnalysis cell;
    cell::UnequalPath path;
    UnequalLaw law;   // cell, kind and levels are always set, the law once it is known
};

// "unequal_sg13g2_a21oi_1_pmos2_2_ff_1p32V_m40C", the playback deck of a case; its sweep adds "iv_".
std::string unequalDeckName(const UnequalCase& entry, const Corner& corner);

// Every path of unequal levels of the covered cells, from the netlist copies in <buildDir>/netlists.
// Error for two paths of one cell and kind whose levels differ, because they would share a name.
std::vector<UnequalCase> unequalCases(const std::string& buildDir);

// The same paths with their laws from `model`. Error with the model's file and line, naming the
// entry and `make models`, when the model lacks one, and naming the path when the entry's levels
// are not the netlist's.
std::vector<UnequalCase> committedUnequal(const DeviceModel& model, const std::string& buildDir);

// Plays each case's law back beside its devices on the whole bias grid, and compares the points
// that fittedBias leaves out, from the law's Vth - 0.1 V up, against the bound of the kinds.
std::vector<UnequalKindResult> playUnequalLaws(const Corner& corner, const std::vector<UnequalCase>& cases,
                                               spice::Runner& runner);

// Adds each law to the model, and a `missed` line for each one that missed its bound.
void recordUnequal(DeviceModel& model, const std::vector<UnequalKindResult>& results);

// The unequal laws of an extraction. The sweep of each path's own devices goes with the kinds' first
// pass, its fit runs beside theirs, and the playback follows theirs.
class UnequalExtraction {
public:
    UnequalExtraction(const Corner& corner, const std::string& buildDir);

    void addSweeps(std::vector<spice::Deck>& decks);
    // `results` holds the decks that addSweeps was given, in their order.
    void startFits(const std::vector<spice::DeckResult>& results);
    std::vector<UnequalKindResult> finish(spice::Runner& runner);

private:
    Corner corner_;
    std::vector<UnequalCase> cases_;
    size_t firstDeck_ = 0;
    std::vector<std::future<LawFit>> fits_;
};

}  // namespace ec::device
