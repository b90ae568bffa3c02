#pragma once

#include "timing/arc_deck.h"
#include "timing/waveform.h"

#include <cmath>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

namespace ec::timing {

// A factor beyond these means the reduction is wrong, not a second-order effect.
struct FactorBounds {
    double kdriveMin = 0.8, kdriveMax = 1.25;
    double kmMin = 0.5, kmMax = 2.0;
    double koutMin = 0.5, koutMax = 2.0;
    double dvthMin = -0.05, dvthMax = 0.05;
};

struct CalibrationFit {
    Factors factors;
    std::vector<std::string> onBound;  // names of the factors that ended on a bound
    double worstError = 0.0;           // worst |error| / max(5%, 2 ps) over the points, after the fit
    double worstErrorPercent = 0.0;    // worst relative error in percent
    int iterations = 0;
};

using ArcModel = std::function<ArcTiming(const Factors&, const ArcPoint&)>;

// Bounded Levenberg-Marquardt over the four factors. Each delay and slew residual is scaled by
// the arc allowance max(5%, 2 ps) of its measured value.
CalibrationFit fitFactors(const ArcModel& model, const std::vector<ArcPoint>& points,
                          const std::vector<ArcMeasurement>& measured,
                          const FactorBounds& bounds = FactorBounds());

// Names of the factors that sit on a bound (within a millionth of the range).
std::vector<std::string> factorsOnBound(const Factors& factors, const FactorBounds& bounds);

// Small generator of our own, so the drawn points do not depend on a library's distributions.
class Draw {
public:
    explicit Draw(std::uint32_t seed) : state_(seed ? seed : 1u) {}
    double uniform()
    {
        state_ ^= state_ << 13;
        state_ ^= state_ >> 17;
        state_ ^= state_ << 5;
        return (state_ & 0xffffffu) / double(0x1000000);
    }
    double logUniform(double low, double high) { return low * std::pow(high / low, uniform()); }

private:
    std::uint32_t state_;
};

// Range of the library's indices.
constexpr double kMinSlew = 10e-12;
constexpr double kMaxSlew = 2.6e-9;
constexpr double kMinLoad = 0.5e-15;
constexpr double kMaxLoad = 300e-15;

// Moderate slews into light lumped loads, where the opening and closing paths conduct together for
// most of the edge. The first training grid and unseen set had no point there.
constexpr double kBandMinSlew = 100e-12;
constexpr double kBandMaxSlew = 1e-9;
constexpr double kBandLoadPerDrive = 2e-15;
double bandMaxLoad(double driveMultiple);
bool inBand(const ArcPoint& point, double driveMultiple);

// 4 slews by 4 lumped loads inside the range, plus 8 pi loads drawn with `seed`. The first unseen
// draw of every transition kept clear of these.
constexpr std::uint32_t kTrainingSeed = 20260101u;
std::vector<ArcPoint> baseTrainingPoints(double driveMultiple, std::uint32_t seed);

// 2 slews by 2 lumped loads inside the band, a fifth of its log span inside its ends.
std::vector<ArcPoint> bandTrainingPoints(double driveMultiple);

// A shielded π (40 ps into C1 1.2 fF, R 5 kOhm, C2 250 fF) like the first π of every unseen set.
// The driving point drops at once and then crawls with the far node, and without such a point the
// fit was free to move the crawl.
ArcPoint shieldedTrainingPoint();

// The base points, the band points and the shielded π.
std::vector<ArcPoint> trainingPoints(double driveMultiple, std::uint32_t seed);

}  // namespace ec::timing
