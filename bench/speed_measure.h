#pragma once

#include "spice/runner.h"
#include "timing/arc_deck.h"

#include <map>
#include <string>
#include <vector>

namespace ec::bench {

struct BenchPoint {
    std::string label;  // 10ps_0.5fF, 650ps_4fF_2kOhm_20fF
    timing::ArcPoint point;
};

// Lumped loads of 0.5 fF and 300 fF times the drive multiple at 10 ps and 2.6 ns, then three pi loads.
std::vector<BenchPoint> benchPoints(double driveMultiple);

std::string pointLabel(const timing::ArcPoint& point);

// CPU seconds of the ngspice child for one deck run in `folder`, which holds the kit's .spiceinit.
// A failed run, a missing result or a deck without 'set num_threads=1' is an Error.
double spiceCpuSeconds(const spice::Deck& deck, const std::string& folder);

// One transient from a deck with the point once and a deck with it `copies` times.
// Error unless copies is at least 2 and the longer deck took longer.
double transientSeconds(double onceSeconds, double copiesSeconds, size_t copies);

struct RatioRow {
    std::string cell;
    std::string transition;
    std::string point;
    std::string closedName;  // names of the timed runs
    std::string spiceName;
};

struct RatioTable {
    std::string text;
    bool complete = true;  // false when a run is missing
};

// Per point and per cell (sums over its points) ngspice seconds over closed-form seconds.
// A missing run prints as not run; a time that is not positive is an Error.
RatioTable ratioTable(const std::vector<RatioRow>& rows, const std::map<std::string, double>& seconds);

}  // namespace ec::bench
