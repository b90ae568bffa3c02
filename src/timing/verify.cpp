#include "timing/verify.h"

#include "core/error.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace ec::timing {

const char* const kFigureNames[kFigureCount] = {"delay at the driving point", "slew at the driving point",
                                                "delay at the far node", "slew at the far node"};

double allowance(double reference)
{
    return std::max(0.05 * std::fabs(reference), 2e-12);
}

FigureError compareFigure(double model, double reference, const std::string& what)
{
    if (!std::isfinite(model) || !std::isfinite(reference))
        throw Error(what + ": the model or the reference gave no finite value");
    FigureError error;
    error.model = model;
    error.reference = reference;
    error.ratio = std::fabs(model - reference) / allowance(reference);
    error.percent = reference != 0.0 ? 100.0 * (model - reference) / std::fabs(reference) : 0.0;
    return error;
}

double PointResult::worstRatio() const
{
    return figures[worstFigure()].ratio;
}

int PointResult::worstFigure() const
{
    int worst = 0;
    for (int figure = 1; figure < figureCount(); ++figure)
        if (figures[figure].ratio > figures[worst].ratio)
            worst = figure;
    return worst;
}

const PointResult& worstPoint(const std::vector<PointResult>& points)
{
    if (points.empty())
        throw Error("unseen gate: no points to compare");
    const PointResult* worst = &points.front();
    for (const PointResult& point : points)
        if (point.worstRatio() > worst->worstRatio())
            worst = &point;
    return *worst;
}

const PointResult& worstPointOf(const std::vector<PointResult>& points, int figure)
{
    const PointResult* worst = nullptr;
    for (const PointResult& point : points)
        if (figure < point.figureCount() && (!worst || point.figures[figure].ratio > worst->figures[figure].ratio))
            worst = &point;
    if (!worst)
        throw Error("unseen gate: no point has the figure " + std::string(kFigureNames[figure]));
    return *worst;
}

std::string figureHistogram(const std::vector<PointResult>& points, int figure)
{
    const double edges[] = {0.25, 0.5, 0.75, 1.0, 1.5, 2.0};
    constexpr int kBins = 7;
    int counts[kBins] = {};
    int total = 0;
    for (const PointResult& point : points) {
        if (figure >= point.figureCount())
            continue;
        int bin = 0;
        while (bin < kBins - 1 && point.figures[figure].ratio >= edges[bin])
            ++bin;
        ++counts[bin];
        ++total;
    }
    std::string text;
    char line[96];
    for (int bin = 0; bin < kBins; ++bin) {
        if (bin == 0)
            std::snprintf(line, sizeof line, "      < %.2f  %3d  ", edges[0], counts[bin]);
        else if (bin == kBins - 1)
            std::snprintf(line, sizeof line, "     >= %.2f  %3d  ", edges[kBins - 2], counts[bin]);
        else
            std::snprintf(line, sizeof line, "%.2f .. %.2f  %3d  ", edges[bin - 1], edges[bin], counts[bin]);
        text += line + std::string(static_cast<size_t>(counts[bin]), '#') + "\n";
    }
    if (total == 0)
        text = "      no points\n";
    return text;
}

}  // namespace ec::timing
