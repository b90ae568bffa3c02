#pragma once

#include "cell/unequal_stack.h"
#include "core/corner.h"
#include "device/extract.h"
#include "spice/runner.h"

#include <string>
#include <vector>

namespace ec::device {

// The I-V deck of one unequal path: the cell's own devices of the path between the rail (s) and the
// output (d), the switching input's gates on g and the others held at the full supply, with the
// law as a B source beside them on the whole bias grid.
spice::Deck unequalDeck(const std::string& name, const Corner& corner, const cell::CellAnalysis& cell,
                        const cell::UnequalPath& path, const CurrentLaw& law);

struct UnequalPlayback : PlaybackSummary {
    // The worse of the two worst points, the B source's on a tie.
    PointError worst() const;
    bool met() const { return worst().ratio <= 1.0; }
};

// Every grid point from the law's Vth - 0.1 V up that `skipped` does not mark (an empty list marks
// none), against the bound of the kinds (3% of Id, or 0.2% of Ion where larger). Error when the
// sweep's length differs from the grid or a value is missing.
UnequalPlayback compareUnequal(const spice::DeckResult& result, const BiasGrid& grid, const CurrentLaw& law,
                               const Geometry& geometry, double vdd, const std::vector<bool>& skipped = {});

// The unequal laws' part of an extraction or playback report.
std::string formatUnequalReport(const std::vector<UnequalKindResult>& results, bool fitted);

}  // namespace ec::device

namespace ec {

// Outcome lines of `extractcalc unequal` at a corner, one per cell with an unequal path, keyed by
// the cell's name.
std::string unequalOutcomePath(const std::string& corner);

}  // namespace ec
