#include "timing/waveform.h"

#include "core/error.h"
#include "timing/linear_piece.h"
#include "timing/stage_equations.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace ec::timing {

using detail::LinearPiece;
using detail::StageEquations;

double Pwl::at(double time) const
{
    if (t.empty() || t.size() != v.size())
        throw Error("waveform is empty or its times and values differ in count");
    if (time <= t.front())
        return v.front();
    if (time >= t.back())
        return v.back();
    size_t i = static_cast<size_t>(std::upper_bound(t.begin(), t.end(), time) - t.begin());
    double fraction = (time - t[i - 1]) / (t[i] - t[i - 1]);
    return v[i - 1] + fraction * (v[i] - v[i - 1]);
}

double Pwl::crossing(double level, Edge direction) const
{
    if (t.empty() || t.size() != v.size())
        throw Error("waveform is empty or its times and values differ in count");
    for (size_t i = 1; i < t.size(); ++i) {
        bool crosses = direction == Edge::Rise ? (v[i - 1] < level && v[i] >= level)
                                               : (v[i - 1] > level && v[i] <= level);
        if (crosses)
            return t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]);
    }
    throw Error("waveform never " + std::string(direction == Edge::Rise ? "rises" : "falls") +
                " through " + std::to_string(level) + " V");
}

namespace {

struct SlewLevels {
    double lower;
    double upper;
};

SlewLevels slewLevels(const Thresholds& thresholds, Edge edge)
{
    SlewLevels levels = edge == Edge::Rise
                            ? SlewLevels{thresholds.slewLowerRise, thresholds.slewUpperRise}
                            : SlewLevels{thresholds.slewLowerFall, thresholds.slewUpperFall};
    if (!(levels.lower >= 0.0 && levels.upper <= 1.0 && levels.upper > levels.lower))
        throw Error("slew thresholds must satisfy 0 <= lower < upper <= 1");
    if (!(thresholds.slewDerate > 0.0 && std::isfinite(thresholds.slewDerate)))
        throw Error("slew derate must be positive");
    return levels;
}

}  // namespace

Pwl rampInput(double slew, Edge inputEdge, double vdd, const Thresholds& thresholds, double start)
{
    if (!(slew >= 0.0) || !std::isfinite(slew))
        throw Error("input slew must be non-negative and finite");
    if (!(vdd > 0.0) || !std::isfinite(start))
        throw Error("ramp needs a positive supply and a finite start");
    SlewLevels levels = slewLevels(thresholds, inputEdge);
    double from = inputEdge == Edge::Rise ? 0.0 : vdd;
    double to = vdd - from;

    // A Liberty slew is the measured threshold-to-threshold time divided by the derate.
    double duration = slew * thresholds.slewDerate / (levels.upper - levels.lower);
    if (duration == 0.0)
        return Pwl{{start}, {to}};
    return Pwl{{start, start + duration}, {from, to}};
}

namespace {

enum class Region { Off, SaturatedRamp, SaturatedSettled, LinearRamp, LinearSettled };

const char* regionName(Region region)
{
    switch (region) {
    case Region::Off: return "off";
    case Region::SaturatedRamp: return "saturated-ramp";
    case Region::SaturatedSettled: return "saturated-settled";
    case Region::LinearRamp: return "linear-ramp";
    case Region::LinearSettled: return "linear-settled";
    }
    return "";
}

// Voltage change allowed per piece, as a fraction of VDD, at node 1, node 2 and the input.
constexpr double kNodeStep = 0.01;
constexpr double kInputStep = 0.03;
// The transition ends when both nodes are this close to the final rail.
constexpr double kSettled = 1e-3;
constexpr int kCorrectorPasses = 1;
constexpr int kMaxPieces = 200000;
constexpr double kMaxDuration = 1e-3;

class StageSolver {
public:
    explicit StageSolver(const StageEquations& equations) : eq_(equations) {}

    StageResponse solve();

private:
    double saturationVoltage(double vin) const
    {
        return eq_.openingLaw.saturationVoltage(eq_.opening, vin);
    }
    double nextInputPoint(double time) const;
    void resolveRegion();
    double saturationEvent(const LinearPiece& piece, double length) const;
    void record(StageResponse& response, double time, double v1, double v2) const;

    const StageEquations& eq_;
    Region region_ = Region::Off;
    double time_ = 0.0;
    double v1_ = 0.0;
    double v2_ = 0.0;
    double turnOn_ = 0.0;
    double settle_ = 0.0;
};

double StageSolver::nextInputPoint(double time) const
{
    auto upper = std::upper_bound(eq_.input.t.begin(), eq_.input.t.end(), time);
    return upper == eq_.input.t.end() ? std::numeric_limits<double>::infinity() : *upper;
}

// Region changes at the start of a piece; the cuts put time_ exactly on turnOn_ and settle_.
void StageSolver::resolveRegion()
{
    for (;;) {
        switch (region_) {
        case Region::Off:
            if (time_ < turnOn_)
                return;
            region_ = time_ >= settle_ ? Region::SaturatedSettled : Region::SaturatedRamp;
            break;
        case Region::SaturatedRamp:
            if (time_ >= settle_)
                region_ = Region::SaturatedSettled;
            else if (v1_ <= saturationVoltage(eq_.input.at(time_)))
                region_ = Region::LinearRamp;
            else
                return;
            break;
        case Region::SaturatedSettled:
            if (v1_ > saturationVoltage(eq_.input.at(time_)))
                return;
            region_ = Region::LinearSettled;
            break;
        case Region::LinearRamp:
            if (time_ < settle_)
                return;
            region_ = Region::LinearSettled;
            break;
        case Region::LinearSettled:
            return;
        }
    }
}

// Offset within the piece where node 1 falls through the opening device's Vdsat, or the
// piece length when it stays above. Returns the right end of the final bracket, so the next
// piece starts on the linear side.
double StageSolver::saturationEvent(const LinearPiece& piece, double length) const
{
    auto margin = [&](double offset) {
        return v1_ + piece.at(offset).first - saturationVoltage(eq_.input.at(time_ + offset));
    };
    double right = length;
    double marginRight = margin(right);
    if (marginRight > 0.0)
        return length;
    double left = 0.0;
    double marginLeft = margin(left);
    if (marginLeft <= 0.0)
        return 0.0;

    // Illinois regula falsi
    int side = 0;
    for (int iteration = 0; iteration < 60 && right - left > 1e-7 * length; ++iteration) {
        double middle = right - marginRight * (right - left) / (marginRight - marginLeft);
        if (!(middle > left && middle < right))
            middle = 0.5 * (left + right);
        double value = margin(middle);
        if (value > 0.0) {
            left = middle;
            marginLeft = value;
            if (side == -1)
                marginRight *= 0.5;
            side = -1;
        } else {
            right = middle;
            marginRight = value;
            if (side == 1)
                marginLeft *= 0.5;
            side = 1;
        }
    }
    return right;
}

void StageSolver::record(StageResponse& response, double time, double v1, double v2) const
{
    response.driving.t.push_back(time);
    response.driving.v.push_back(eq_.frame(v1));
    response.far.t.push_back(time);
    response.far.v.push_back(eq_.frame(v2));
}

StageResponse StageSolver::solve()
{
    StageResponse response;
    const Pwl& input = eq_.input;
    const bool lumped = eq_.lumped();
    const double capacitance = lumped ? eq_.lumpedCapacitance() : eq_.capacitance;
    const double nodeStep = kNodeStep * eq_.vdd;
    const double inputStep = kInputStep * eq_.vdd;

    // Initial state, with the Miller charge of an input that starts with a step
    time_ = input.t.front();
    v1_ = eq_.vdd + eq_.initialJump();
    v2_ = lumped ? v1_ : eq_.vdd;
    settle_ = input.t.back();
    double threshold = eq_.openingLaw.threshold(eq_.opening, v1_);
    if (input.v.front() >= threshold)
        turnOn_ = time_;
    else if (input.v.back() >= threshold)
        turnOn_ = input.crossing(threshold, Edge::Rise);
    else
        throw Error("stage: the input never reaches the opening device's threshold");
    region_ = Region::Off;
    resolveRegion();
    response.regions.push_back(regionName(region_));
    response.regionStarts.push_back(time_);
    record(response, time_, v1_, v2_);

    double vin = input.at(time_);
    double net = eq_.netCurrent(vin, v1_);
    double shortCircuit = eq_.closingCurrent(vin, v1_);
    double previousLength = std::numeric_limits<double>::infinity();
    double conductance = 0.0;
    bool haveConductance = false;

    for (int count = 0;; ++count) {
        if (count >= kMaxPieces || time_ - input.t.front() > kMaxDuration)
            throw Error("stage: the output did not settle");

        // Slopes at the piece start
        double inputSlope = detail::slopeAfter(input, time_);
        double resistorCurrent = lumped ? 0.0 : (v1_ - v2_) / eq_.r;
        double slope1 = (eq_.miller * inputSlope + net - resistorCurrent) / capacitance;
        double slope2 = lumped ? slope1 : resistorCurrent / eq_.c2;

        // Piece length from the allowed voltage changes and the next breakpoint
        double breakpoint = nextInputPoint(time_);
        if (region_ == Region::Off)
            breakpoint = std::min(breakpoint, turnOn_);
        double length = 4.0 * previousLength;
        if (slope1 != 0.0)
            length = std::min(length, nodeStep / std::abs(slope1));
        if (slope2 != 0.0)
            length = std::min(length, nodeStep / std::abs(slope2));
        if (inputSlope != 0.0)
            length = std::min(length, inputStep / std::abs(inputSlope));
        if (!std::isfinite(length))
            length = 1e-12;

        // Conductance of the device pair: a probe on the first piece, then the secant over the
        // previous piece's voltage change at its end time
        if (!haveConductance) {
            double probe = -1e-4 * eq_.vdd;
            conductance = -(eq_.netCurrent(vin, v1_ + probe) - net) / probe;
            haveConductance = true;
        }

        LinearPiece piece;
        double end = 0.0;
        double endInput = 0.0;
        double endAtStartVoltage = 0.0;
        std::pair<double, double> change;
        for (int attempt = 0;; ++attempt) {
            end = time_ + length >= breakpoint ? breakpoint : time_ + length;
            length = end - time_;
            endInput = input.at(end);

            // Predictor with the time slope at fixed node voltage
            endAtStartVoltage = eq_.netCurrent(endInput, v1_);
            double timeSlope = (endAtStartVoltage - net) / length;
            piece = lumped ? LinearPiece::scalar(conductance, capacitance, slope1, timeSlope)
                           : LinearPiece::pi(conductance, capacitance, eq_.r, eq_.c2, slope1,
                                             slope2, timeSlope);
            change = piece.at(length);
            double largest = std::max(std::abs(change.first), std::abs(change.second));
            if (largest <= 1.5 * nodeStep || attempt >= 30)
                break;
            length *= 0.9 * nodeStep / largest;
        }

        // Corrector: the time slope that meets the device current at the predicted end
        double endAtPredicted = 0.0;
        for (int pass = 0; pass < kCorrectorPasses; ++pass) {
            double predicted = v1_ + change.first;
            endAtPredicted = eq_.netCurrent(endInput, predicted);
            double timeSlope = (endAtPredicted - net + conductance * change.first) / length;
            piece.setTimeSlope(timeSlope, capacitance);
            if (pass + 1 < kCorrectorPasses)
                change = piece.at(length);
        }
        double nextConductance = conductance;
        if (std::abs(change.first) > 1e-6 * eq_.vdd)
            nextConductance = -(endAtPredicted - endAtStartVoltage) / change.first;

        if (region_ == Region::SaturatedRamp || region_ == Region::SaturatedSettled) {
            double offset = saturationEvent(piece, length);
            if (offset < length) {
                length = offset;
                end = time_ + offset;
                endInput = input.at(end);
            }
        }
        change = piece.at(length);

        // Accept, with a midpoint sample so the waveforms interpolate at half the piece step
        if (length > 0.0) {
            auto middle = piece.at(0.5 * length);
            record(response, time_ + 0.5 * length, v1_ + middle.first,
                   lumped ? v1_ + middle.first : v2_ + middle.second);
        }
        time_ = end;
        v1_ += change.first;
        v2_ = lumped ? v1_ : v2_ + change.second;
        vin = endInput;
        double shortCircuitEnd = eq_.closingCurrent(vin, v1_);
        net = shortCircuitEnd - eq_.openingCurrent(vin, v1_);
        conductance = nextConductance;
        response.shortCircuitCharge += 0.5 * (shortCircuit + shortCircuitEnd) * length;
        shortCircuit = shortCircuitEnd;
        if (length > 0.0)
            previousLength = length;
        record(response, time_, v1_, v2_);

        Region before = region_;
        resolveRegion();
        if (region_ != before) {
            response.regions.push_back(regionName(region_));
            response.regionStarts.push_back(time_);
        }
        if (region_ == Region::LinearSettled && std::abs(v1_) <= kSettled * eq_.vdd &&
            std::abs(v2_) <= kSettled * eq_.vdd)
            break;
    }
    return response;
}

}  // namespace

StageResponse solveStage(const cell::SwitchingPair& pair, Edge outputEdge, const Pwl& input,
                         const PiLoad& load, const Factors& factors)
{
    StageEquations equations = detail::makeEquations(pair, outputEdge, input, load, factors);
    return StageSolver(equations).solve();
}

ArcTiming measureArc(const Pwl& input, Edge inputEdge, const StageResponse& response,
                     Edge outputEdge, double vdd, const Thresholds& thresholds)
{
    if (!(vdd > 0.0) || !std::isfinite(vdd))
        throw Error("measure: supply must be positive");
    detail::checkWaveform(input, "measure input");
    SlewLevels levels = slewLevels(thresholds, outputEdge);

    // An input that starts past its threshold is a step at its first point.
    double inputLevel = vdd * (inputEdge == Edge::Rise ? thresholds.inputRise : thresholds.inputFall);
    bool pastAlready = inputEdge == Edge::Rise ? input.v.front() >= inputLevel
                                               : input.v.front() <= inputLevel;
    double inputTime = pastAlready ? input.t.front() : input.crossing(inputLevel, inputEdge);

    double outputLevel =
        vdd * (outputEdge == Edge::Rise ? thresholds.outputRise : thresholds.outputFall);
    auto measure = [&](const Pwl& output, double& delay, double& slew) {
        detail::checkWaveform(output, "measure output");
        delay = output.crossing(outputLevel, outputEdge) - inputTime;
        double lower = output.crossing(vdd * levels.lower, outputEdge);
        double upper = output.crossing(vdd * levels.upper, outputEdge);
        slew = std::abs(upper - lower) / thresholds.slewDerate;
    };

    ArcTiming timing;
    measure(response.driving, timing.delayDriving, timing.slewDriving);
    measure(response.far, timing.delayFar, timing.slewFar);
    return timing;
}

}  // namespace ec::timing
