#pragma once

#include "cell/reduce.h"
#include "device/model_file.h"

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

// Error naming the path, `where` the law came from and `make models`, when the levels that the
// law was fitted on are not the stack's own.
void requireFittedLevels(const device::UnequalLaw& law, const UnequalStack& stack, const std::string& what,
                         const std::string& where);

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
