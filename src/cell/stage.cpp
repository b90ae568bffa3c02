#include "cell/stage.h"

#include "core/error.h"

#include <cmath>

namespace ec::cell {

double seriesLevel(const device::SizedLaw& lower, const device::SizedLaw& upper, double body, double lowerDrive,
                   double upperDrive, double across, double tolerance)
{
    if (!(across > 0.0))
        return 0.0;
    double low = 0.0, high = across;
    for (int iteration = 0; iteration < 60 && high - low > tolerance; ++iteration) {
        double middle = 0.5 * (low + high);
        double through = upper.current(upperDrive - (1.0 + body) * middle, across - middle);
        (through > lower.current(lowerDrive, middle) ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

double innerLevel(const device::SizedLaw& lower, const device::SizedLaw& upper, double body, double vdd,
                  double lowerDrive, double across)
{
    return seriesLevel(lower, upper, body, lowerDrive, vdd, across);
}

namespace {

// Golden-section search in [0, 1] for the body coefficient at which `series`, the current of the two
// parts in series, matches the whole path's over gate drives from half the supply up and drain
// voltages from a tenth of it.
template <typename Series>
double searchBody(Series series, const device::SizedLaw& path, double vdd)
{
    auto mismatch = [&](double body) {
        double total = 0.0;
        for (int gate = 5; gate <= 10; ++gate)
            for (double share : {0.1, 0.25, 0.5, 0.75, 1.0}) {
                double drive = 0.1 * gate * vdd, across = share * vdd;
                double ratio = std::log(series(body, drive, across) / path.current(drive, across));
                total += ratio * ratio;
            }
        return total;
    };

    const double golden = 0.5 * (std::sqrt(5.0) - 1.0);
    double low = 0.0, high = 1.0;
    double left = high - golden * (high - low), right = low + golden * (high - low);
    double leftValue = mismatch(left), rightValue = mismatch(right);
    while (high - low > 1e-4) {
        if (leftValue < rightValue) {
            high = right;
            right = left;
            rightValue = leftValue;
            left = high - golden * (high - low);
            leftValue = mismatch(left);
        } else {
            low = left;
            left = right;
            leftValue = rightValue;
            right = low + golden * (high - low);
            rightValue = mismatch(right);
        }
    }
    double best = 0.5 * (low + high);
    if (!std::isfinite(mismatch(best)))
        throw Error("body coefficient: the two parts or the whole path carry no finite current");
    // The search stops inside the interval, so an optimum on an end is taken there.
    if (mismatch(0.0) <= mismatch(best))
        return 0.0;
    if (mismatch(1.0) < mismatch(best))
        return 1.0;
    return best;
}

}  // namespace

double bodyCoefficient(const device::SizedLaw& lower, const device::SizedLaw& upper, const device::SizedLaw& path,
                       double vdd)
{
    auto series = [&](double body, double drive, double across) {
        return lower.current(drive, innerLevel(lower, upper, body, vdd, drive, across));
    };
    return searchBody(series, path, vdd);
}

double prechargedLevel(const device::SizedLaw& lower, const device::SizedLaw& upper, double body, double vdd,
                       double drive, double across)
{
    return seriesLevel(lower, upper, body, vdd, drive, across);
}

double prechargedBody(const device::SizedLaw& lower, const device::SizedLaw& upper, const device::SizedLaw& path,
                      double vdd)
{
    auto series = [&](double body, double drive, double across) {
        return lower.current(vdd, prechargedLevel(lower, upper, body, vdd, drive, across));
    };
    return searchBody(series, path, vdd);
}

}  // namespace ec::cell
