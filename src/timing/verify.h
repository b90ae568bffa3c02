#pragma once

#include <string>
#include <vector>

namespace ec::timing {

// The gate's allowance: 5% of the reference or 2 ps, whichever is larger.
double allowance(double reference);

// One figure of one point, the model's against ngspice's. Error when either is not finite.
struct FigureError {
    double model = 0.0;
    double reference = 0.0;
    double ratio = 0.0;    // |model - reference| over the allowance; above 1 is a miss
    double percent = 0.0;  // of the reference
};
FigureError compareFigure(double model, double reference, const std::string& what);

// Delay and slew at the driving point and, for a π, at the far node.
constexpr int kFigureCount = 4;
extern const char* const kFigureNames[kFigureCount];

struct PointResult {
    std::string transition;
    std::string id;
    bool pi = false;
    double slew = 0.0;
    FigureError figures[kFigureCount];  // far-node figures only for a π
    int figureCount() const { return pi ? kFigureCount : 2; }
    double worstRatio() const;
    int worstFigure() const;
};

// The point with the largest ratio over all its figures; the first of equal ones. Error for none.
const PointResult& worstPoint(const std::vector<PointResult>& points);

// The point with the largest ratio on one figure, among the points that have it; the first of
// equal ones. Error when no point has the figure.
const PointResult& worstPointOf(const std::vector<PointResult>& points, int figure);

// Counts of ratios in the bins < 0.25, < 0.5, < 0.75, < 1, < 1.5, < 2 and the rest, as a text
// histogram of one figure over the points that have it.
std::string figureHistogram(const std::vector<PointResult>& points, int figure);

}  // namespace ec::timing
