#pragma once

#include "cell/reduce.h"
#include "device/fit.h"

#include <optional>
#include <string>
#include <vector>

namespace ec::cell {

// A two-level path whose levels differ in width or fingers, each level's devices taken together.
struct UnequalStack {
    device::Type type = device::Type::Nmos;
    device::Geometry lower, upper;   // from the rail up
    int position = 2;                // level of the switching input

    const device::Geometry& switching() const { return position == 1 ? lower : upper; }
    std::string text() const;        // "w=2.24u/2 l=0.13u, w=1.12u/1 l=0.13u, switching at 2"
};

// True when two levels differ by more than 1% of the narrower width, or in their finger count.
bool levelsDiffer(const device::Geometry& first, const device::Geometry& second);

// The path as an unequal stack, or nothing when its levels are equal. Error for unequal levels that
// we have no law for: more than two levels, or a switching device at the rail, whose inner node the
// solver keeps on equal devices only.
std::optional<UnequalStack> unequalStack(const CellAnalysis& cell, const ConductingPath& path,
                                         const std::string& input, const std::string& what);

// Current of two single devices in series. The lower one has its source on the rail and the inner
// node x on its drain, and the upper one sees a gate drive lowered by (1 + body) x.
double seriesCurrent(const device::SizedLaw& lower, const device::SizedLaw& upper, double body,
                     double lowerDrive, double upperDrive, double across);

// The stack's current on every second |Vgs| and |Vds| step of the 20 mV grid up to 1.1 VDD, from
// the single law at each level's own geometry in series, and at the switching level's geometry.
std::vector<device::IvPoint> unequalStackPoints(const UnequalStack& stack, const device::CurrentLaw& single,
                                                double body, double vdd);

struct UnequalLaw {
    device::CurrentLaw law;        // for the switching level's geometry
    double body = 0.0;             // V/V, of the upper device
    double targetWorst = 0.0;      // law against the series solution, over the playback bound
    std::string targetWhere;
};

// The equivalent law of an unequal stack: the law form fitted to the single devices in series.
// `railStack` is the two-high kind that switches at the rail, which sets the body coefficient as
// it does for an inner node. Kept for the process, so each stack is fitted once.
UnequalLaw unequalStackLaw(const UnequalStack& stack, const device::CurrentLaw& single,
                           const device::CurrentLaw& railStack, double vdd);

// One path of a cell's arcs with unequal levels, as the reduction meets it.
struct UnequalPath {
    std::string cell;
    std::string what;          // "pull-up of B1 to Y with A1=0 A2=0"
    std::string kind;          // pmos2_2
    UnequalStack stack;
    ConductingPath path;
    std::string input;         // the switching input
};

// Every distinct unequal path that the arcs of single-stage cells open or close.
std::vector<UnequalPath> unequalPaths(const CellAnalysis& cell);

}  // namespace ec::cell
