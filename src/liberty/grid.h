#pragma once

#include <functional>
#include <string>
#include <vector>

namespace ec::liberty {

// NLDM table in SI units: index1 input slew (s), index2 load (F), values[i][j] at (index1[i], index2[j]).
struct Table {
    std::vector<double> index1, index2;
    std::vector<std::vector<double>> values;

    // Bilinear inside the grid, linear extrapolation from the end intervals outside it.
    double at(double slew, double load) const;
};

struct GridSpec {
    double slewMin = 10e-12, slewMax = 2.6e-9;
    double loadMin = 0.5e-15, loadMax = 300e-15;
    int startPoints = 8;
    int maxPoints = 40;
    double relativeTolerance = 0.0025;
    double absoluteTolerance = 0.1e-12;   // s

    // Both load ends scale with the drive multiple (output stage width over inv_1's).
    static GridSpec forDrive(double driveMultiple);
};

using TableFunction = std::function<double(double slew, double load)>;

struct RefinedTables {
    std::vector<double> index1, index2;
    std::vector<Table> tables;   // one per function, all on index1 x index2
    int evaluations = 0;
    bool reached = true;         // false: the grid at the point limit still misses
    double worstRatio = 0.0;     // worst interpolation miss over its allowance on the final grid
    std::string shortfall;       // what a grid that did not reach still misses
};

// Table values fitted so that bilinear interpolation follows `function` at every grid point, edge
// midpoint and cell centre, weighted by the allowance of each point.
Table fitTable(const std::vector<double>& index1, const std::vector<double>& index2,
               const TableFunction& function, const GridSpec& spec);

// Worst interpolation miss of `table` over its allowance at the points fitTable weighs.
double worstMissRatio(const Table& table, const TableFunction& function, const GridSpec& spec);

// n points spaced evenly in log between first and last.
std::vector<double> logSpaced(double first, double last, int n);

// Samples every function on shared indices and inserts index points until bilinear
// interpolation is within tolerance at every midpoint. Error when an axis would pass maxPoints.
RefinedTables refineTables(const std::vector<TableFunction>& functions, const GridSpec& spec,
                           const std::string& what);

// The same, but a grid that cannot reach the tolerance within maxPoints is returned at the limit
// with reached false and its worst miss, for cells that are written outside the library.
RefinedTables refineTablesBest(const std::vector<TableFunction>& functions, const GridSpec& spec,
                               const std::string& what);

}  // namespace ec::liberty
