#pragma once

#include "cell/reduce.h"
#include "liberty/grid.h"
#include "report/unmet.h"

#include <map>
#include <string>
#include <vector>

namespace ec::timing {

// Side state from PIN=0,PIN=1 pairs, or "-" or "none" for an arc without side pins. Error for a
// garbled pair or a pin given twice.
std::map<std::string, bool> parseSideState(const std::string& text);

// "A2=1,B1=0", or "-" for no side pins, as a transition key writes it.
std::string formatSideState(const std::map<std::string, bool>& state);

// The arc of `cell` from `input` to `output` with that output edge and side state. When none
// matches, the error lists the side states of that arc and edge, or the cell's arcs when it has
// none from `input` to `output`.
const cell::Arc& findArc(const cell::CellAnalysis& cell, const std::string& input, const std::string& output,
                         Edge edge, const std::map<std::string, bool>& side);

// One warning for each table axis that the point lies beyond, with its factor to the nearer end:
// the input slew against kMinSlew to kMaxSlew and the total load C1 + C2 against the load index of
// `grid`. Empty inside both ranges, ends included.
std::vector<std::string> rangeWarnings(double slew, double load, const liberty::GridSpec& grid);

// Rows of the pending list that leave `cell` out at `corner`: the cell's row there or at every
// corner ("*"), and the row of the whole corner.
std::vector<report::PendingRow> unmetRows(const std::vector<report::PendingRow>& pending, const std::string& cell,
                                          const std::string& corner);

// "signoff/pending line 3, KEY  REASON", as the errors quote a row.
std::string quoteRow(const std::string& pendingPath, const report::PendingRow& row);

}  // namespace ec::timing
