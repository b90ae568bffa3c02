#include "timing/waveform.h"

#include "core/error.h"
#include "core/text.h"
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

// Local error allowed per piece at either node, as a fraction of VDD. The estimate is taken from the
// corrections that the end evaluation makes, and the piece kept is the corrected one, so its own error
// is smaller. With this value the measurement solves of inv_1 stay within a tenth of the Liberty
// interpolation share of a solve with pieces of 1% of VDD.
constexpr double kTolerance = 1e-4;
// A piece whose estimate passes the tolerance by this much is solved again, shorter.
constexpr double kRejection = 4.0;
// Share of a piece's short-circuit charge, or a floor in C, that its curvature correction may take.
constexpr double kChargeTolerance = 0.01;
constexpr double kChargeFloor = 1e-19;
// The transition ends when both nodes are this close to the final rail.
constexpr double kSettled = 1e-3;
constexpr int kMaxPieces = 200000;
// Largest move of node 1, the input or an inner node in one step of the inner nodes, as a fraction
// of VDD.
constexpr double kInnerStep = 0.02;
constexpr int kMaxInnerSteps = 100000;
constexpr double kMaxDuration = 1e-3;
// Least share of a piece with held channels that a cut at Vdsat keeps
constexpr double kLeastCut = 1e-3;
// Halvings of a piece before a capacitance that still moves too far across it is an error
constexpr int kMaxHalvings = 30;

// Terms of a current that grows from its start value as linear t + quadratic t^2 + cubic t^3.
struct Cubic {
    double linear = 0.0, quadratic = 0.0, cubic = 0.0;
    double length = 0.0;  // of the piece that the terms were set on

    // Meets `start` and `startSlope` at 0, and `end` and `endSlope` at `length`.
    static Cubic hermite(double length, double start, double startSlope, double end, double endSlope)
    {
        double rise = end - start - startSlope * length;
        double turn = endSlope - startSlope;
        Cubic terms;
        terms.linear = startSlope;
        terms.cubic = (turn * length - 2.0 * rise) / (length * length * length);
        terms.quadratic = (3.0 * rise - turn * length) / (length * length);
        return terms;
    }

    // The same curve seen from the end of its piece, with the slope there replaced.
    Cubic shifted(double startSlope) const
    {
        Cubic terms;
        terms.linear = startSlope;
        terms.quadratic = quadratic + 3.0 * cubic * length;
        terms.cubic = cubic;
        return terms;
    }

    double integral(double span, double start) const
    {
        return span * (start + span * (linear / 2.0 + span * (quadratic / 3.0 + span * cubic / 4.0)));
    }
};

class StageSolver {
public:
    StageSolver(const StageEquations& equations, const SolveOptions& options)
        : eq_(equations), pieceStep_(options.pieceStep), stopAfterLevels_(options.stopAfterLevels),
          charge_(options.charge)
    {
        if (!(pieceStep_ > 0.0 && pieceStep_ <= 0.5))
            throw Error("stage: the piece step must lie between 0 and half of VDD");
        for (double level : options.levels) {
            if (!(level > 0.0 && level < 1.0))
                throw Error("stage: a marked level must lie strictly between 0 and VDD");
            levels_.push_back(eq_.frame(level * eq_.vdd));
        }
        std::sort(levels_.begin(), levels_.end());
        levels_.erase(std::unique(levels_.begin(), levels_.end()), levels_.end());
    }

    StageResponse solve();

private:
    using Currents = StageEquations::Currents;
    using InnerState = detail::InnerState;
    Currents currentsAt(double vin, double v1) const { return eq_.currents(vin, v1, inner_); }
    InnerState advanceInner(const LinearPiece& piece, double length, double inputSlope, InnerState& endTrend) const;
    // Vdsat of the opening device; the input is often the same as on the last call.
    double saturationVoltage(double vin)
    {
        if (vin != saturationInput_) {
            saturationInput_ = vin;
            saturation_ = eq_.opening.saturationVoltage(vin);
        }
        return saturation_;
    }
    double nextInputPoint(double time) const;
    void resolveRegion();
    double saturationEvent(const LinearPiece& piece, double length);
    std::vector<double> crossings(const LinearPiece& piece, double length, double end1, double end2) const;
    void record(StageResponse& response, double time, double v1, double v2) const;

    const StageEquations& eq_;
    std::vector<double> levels_;  // solver frame, V
    double pieceStep_ = 0.1;
    bool stopAfterLevels_ = false;
    bool charge_ = true;
    Region region_ = Region::Off;
    double time_ = 0.0;
    double v1_ = 0.0;
    double v2_ = 0.0;
    double turnOn_ = 0.0;
    double settle_ = 0.0;
    double saturationInput_ = std::numeric_limits<double>::quiet_NaN();
    double saturation_ = 0.0;
    InnerState inner_;
    InnerState innerTrend_;  // slope of the inner levels' trajectory
    double trendInputSlope_ = 0.0;  // input slope that innerTrend_ was taken at
    bool hasInner_ = false;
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

// Illinois regula falsi for the offset in (left, right) where `function` changes sign; the
// signs at the two ends differ. Returns the end of the final bracket on the right's side.
template <typename Function>
double bracketRoot(Function function, double left, double valueLeft, double right, double valueRight)
{
    double length = right - left;
    int side = 0;
    for (int iteration = 0; iteration < 60 && right - left > 1e-7 * length; ++iteration) {
        double middle = right - valueRight * (right - left) / (valueRight - valueLeft);
        if (!(middle > left && middle < right))
            middle = 0.5 * (left + right);
        double value = function(middle);
        if ((value > 0.0) == (valueLeft > 0.0)) {
            left = middle;
            valueLeft = value;
            if (side == -1)
                valueRight *= 0.5;
            side = -1;
        } else {
            right = middle;
            valueRight = value;
            if (side == 1)
                valueLeft *= 0.5;
            side = 1;
        }
    }
    return right;
}

// Newton steps for the offset in (left, right) where `valueAndSlope` changes sign, kept inside
// the bracket by a bisection wherever a step would leave it.
template <typename Function>
double newtonRoot(Function valueAndSlope, double left, double valueLeft, double right, double valueRight)
{
    double length = right - left;
    double offset = left - valueLeft * (right - left) / (valueRight - valueLeft);
    for (int iteration = 0; iteration < 40; ++iteration) {
        auto [value, slope] = valueAndSlope(offset);
        if (value == 0.0)
            return offset;
        if ((value > 0.0) == (valueLeft > 0.0))
            left = offset;
        else
            right = offset;
        double next = slope != 0.0 ? offset - value / slope : 0.5 * (left + right);
        if (!(next > left && next < right))
            next = 0.5 * (left + right);
        double step = std::abs(next - offset);
        offset = next;
        if (step <= 1e-9 * length || right - left <= 1e-9 * length)
            break;
    }
    return offset;
}

// Offset within the piece where node 1 falls through the opening device's Vdsat, or the
// piece length when it stays above. Returns the right end of the final bracket, so the next
// piece starts on the linear side.
double StageSolver::saturationEvent(const LinearPiece& piece, double length)
{
    auto margin = [&](double offset) {
        return v1_ + piece.at(offset).first - saturationVoltage(eq_.input.at(time_ + offset));
    };
    double marginRight = margin(length);
    if (marginRight > 0.0)
        return length;
    double marginLeft = margin(0.0);
    if (marginLeft <= 0.0)
        return 0.0;
    return bracketRoot(margin, 0.0, marginLeft, length, marginRight);
}

// Offsets inside the piece where either node passes one of the marked levels, in order. A point
// placed there lets the measurement read the closed form's own crossing time.
std::vector<double> StageSolver::crossings(const LinearPiece& piece, double length, double end1,
                                           double end2) const
{
    std::vector<double> offsets;
    auto search = [&](double start, double end, int node) {
        for (double level : levels_) {
            if ((start - level) * (end - level) >= 0.0)
                continue;
            auto gap = [&](double offset) {
                auto basis = piece.basis(offset);
                auto change = piece.at(basis);
                auto slope = piece.slope(basis);
                return node == 0 ? std::make_pair(v1_ + change.first - level, slope.first)
                                 : std::make_pair(v2_ + change.second - level, slope.second);
            };
            offsets.push_back(newtonRoot(gap, 0.0, start - level, length, end - level));
        }
    };
    search(v1_, end1, 0);
    if (!eq_.lumped())
        search(v2_, end2, 1);
    std::sort(offsets.begin(), offsets.end());
    return offsets;
}

// Inner levels at the end of a piece, and their slope there, stepped along node 1's trajectory on
// it. An inner node relaxes within a few picoseconds, often far faster than the piece, so each step
// takes the node's rate as linear in its own level and in time and follows that exactly (an
// exponential Rosenbrock step), which stays stable however long the step is against the relaxation.
detail::InnerState StageSolver::advanceInner(const LinearPiece& piece, double length, double inputSlope,
                                             InnerState& endTrend) const
{
    InnerState x = inner_;
    double offset = 0.0;
    double v1 = v1_, v1Slope = piece.slope(piece.basis(0.0)).first;
    auto rates = eq_.innerRates(eq_.input.at(time_), inputSlope, v1, x);
    const double limit = kInnerStep * eq_.vdd;
    // x(h) - x(0) for x' = f + J (x - x(0)) + g t, and x'(h)
    auto exact = [](double h, double f, double jacobian, double g, double& slope) {
        double z = h * jacobian;
        double phi1 = 0.0, phi2 = 0.0;
        if (std::abs(z) < 1e-3) {
            phi1 = 1.0 + z / 2.0 + z * z / 6.0;
            phi2 = 0.5 + z / 6.0 + z * z / 24.0;
        } else {
            double grown = std::expm1(z);
            phi1 = grown / z;
            phi2 = (grown - z) / (z * z);
        }
        slope = (1.0 + z * phi1) * f + h * phi1 * g;
        return h * phi1 * f + h * h * phi2 * g;
    };
    InnerState trend = rates.rate;
    for (int count = 0; offset < length; ++count) {
        if (count >= kMaxInnerSteps)
            throw Error("stage: the inner node did not settle");
        double fastest = std::max({std::abs(v1Slope), std::abs(inputSlope), std::abs(rates.rate.opening),
                                   std::abs(rates.rate.closing), std::abs(rates.rate.side)});
        double step = fastest > 0.0 ? limit / fastest : length;
        if (offset + 1.25 * step >= length)
            step = length - offset;
        double trendOpening = rates.byInput.opening * inputSlope + rates.byNode.opening * v1Slope;
        double trendClosing = rates.byInput.closing * inputSlope + rates.byNode.closing * v1Slope;
        x.opening += exact(step, rates.rate.opening, rates.slope.opening, trendOpening, trend.opening);
        x.closing += exact(step, rates.rate.closing, rates.slope.closing, trendClosing, trend.closing);
        x.side += exact(step, rates.rate.side, rates.slope.side, rates.byNode.side * v1Slope, trend.side);
        offset += step;
        auto basis = piece.basis(offset);
        v1 = v1_ + piece.at(basis).first;
        v1Slope = piece.slope(basis).first;
        rates = eq_.innerRates(eq_.input.at(time_ + offset), inputSlope, v1, x);
    }
    endTrend = trend;
    return x;
}

void StageSolver::record(StageResponse& response, double time, double v1, double v2) const
{
    if (!response.driving.t.empty() && !(time > response.driving.t.back()))
        return;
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
    auto capacitanceAt = [&](double v1, const InnerState& inner) {
        return lumped ? eq_.lumpedCapacitance(v1, inner) : eq_.nodeCapacitance(v1, inner);
    };
    const double nodeStep = pieceStep_ * eq_.vdd;
    const double tolerance = kTolerance * eq_.vdd;
    response.driving.t.reserve(64);
    response.driving.v.reserve(64);
    response.far.t.reserve(64);
    response.far.v.reserve(64);
    if (!charge_)
        response.shortCircuitCharge = std::numeric_limits<double>::quiet_NaN();

    // Initial state, with the Miller charge of an input that starts with a step
    time_ = input.t.front();
    v1_ = eq_.vdd + eq_.initialJump();
    v2_ = lumped ? v1_ : eq_.vdd;
    settle_ = input.t.back();
    double threshold = eq_.opening.threshold(v1_);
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

    hasInner_ = eq_.openingInner || eq_.closingInner || eq_.side || eq_.openingPrecharged || eq_.closingPrecharged;
    inner_ = eq_.initialInner();
    trendInputSlope_ = detail::slopeAfter(input, time_);
    innerTrend_ = eq_.innerRates(input.at(time_), trendInputSlope_, v1_, inner_).rate;
    double vin = input.at(time_);
    Currents now = currentsAt(vin, v1_);
    double nextLength = std::numeric_limits<double>::infinity();
    Cubic previous, previousClosing;

    for (int count = 0;; ++count) {
        if (count >= kMaxPieces || time_ - input.t.front() > kMaxDuration)
            throw Error("stage: the output did not settle");

        // Slopes at the piece start. Node 1's capacitance moves with the held channels, and a piece
        // takes it at the start first and then as the mean of its start and end values.
        double inputSlope = detail::slopeAfter(input, time_);
        double resistorCurrent = lumped ? 0.0 : (v1_ - v2_) / eq_.r;
        const double startCapacitance = capacitanceAt(v1_, inner_);
        double capacitance = startCapacitance;
        double slope1 = (eq_.miller * inputSlope + now.net() - resistorCurrent) / capacitance;
        double slope2 = lumped ? slope1 : resistorCurrent / eq_.c2;

        // Piece length from the error estimate of the last piece, the largest voltage change
        // and the next breakpoint
        double breakpoint = nextInputPoint(time_);
        if (region_ == Region::Off)
            breakpoint = std::min(breakpoint, turnOn_);
        double length = nextLength;
        if (slope1 != 0.0)
            length = std::min(length, nodeStep / std::abs(slope1));
        if (slope2 != 0.0)
            length = std::min(length, nodeStep / std::abs(slope2));
        if (!std::isfinite(length))
            length = std::min(1e-12, breakpoint - time_);
        // A piece that would stop just short of a breakpoint goes on to it
        if (time_ + 1.25 * length >= breakpoint)
            length = breakpoint - time_;

        // The device pair is its conductance at the start plus a remainder R(t), a cubic in time.
        // R starts at the start current with a slope that only the input gives. Its curvature and
        // cubic term are first carried on from the last piece, and then set so that R meets the
        // device's value and slope at the end of the trajectory (a Hermite cubic).
        const double conductance = now.conductance;
        // At an input point the inner levels' slope jumps by the switching device's coupling
        if (hasInner_ && inputSlope != trendInputSlope_) {
            double jump = inputSlope - trendInputSlope_;
            InnerState held = eq_.innerCapacitance(v1_, inner_);
            if (eq_.openingInner)
                innerTrend_.opening += eq_.openingInner->miller * jump / held.opening;
            if (eq_.closingInner)
                innerTrend_.closing -= eq_.closingInner->miller * jump / held.closing;
            if (eq_.openingPrecharged)
                innerTrend_.opening += eq_.openingPrecharged->coupling * jump / held.opening;
            if (eq_.closingPrecharged)
                innerTrend_.closing -= eq_.closingPrecharged->coupling * jump / held.closing;
            trendInputSlope_ = inputSlope;
        }
        // The inner levels enter R with the slope of their stepped trajectory, which for a node that
        // relaxes much faster than a step is the slope of its quasi-static level. Its own rate there
        // would magnify any error of the stepped level.
        const double startSlope = now.inputSlope * inputSlope + now.openingInnerSlope * innerTrend_.opening +
                                  now.closingInnerSlope * innerTrend_.closing + now.sideSlope * innerTrend_.side;
        const double closingStartSlope =
            now.closingInputSlope * inputSlope + now.closingInnerSlope * innerTrend_.closing;
        auto makePiece = [&]() {
            return lumped ? LinearPiece::scalar(conductance, capacitance, slope1)
                          : LinearPiece::pi(conductance, capacitance, eq_.r, eq_.c2, slope1, slope2);
        };
        LinearPiece piece = makePiece();
        int averaged = 0, halvings = 0;
        // A new length starts the mean of node 1's capacitance again from the start value
        auto restart = [&]() {
            averaged = 0;
            if (capacitance == startCapacitance)
                return;
            capacitance = startCapacitance;
            slope1 = (eq_.miller * inputSlope + now.net() - resistorCurrent) / capacitance;
            if (lumped)
                slope2 = slope1;
            piece = makePiece();
        };
        const bool saturated = region_ == Region::SaturatedRamp || region_ == Region::SaturatedSettled;
        bool cut = false;
        double uncut = 0.0, uncutEnd = 0.0, uncutEstimate = 0.0;
        LinearPiece::Basis endBasis;
        double end = 0.0, endInput = 0.0, evaluated = 0.0;
        Cubic remainder, closingRest;
        std::pair<double, double> change;
        Currents last;
        InnerState endInner = inner_, endRate;
        double estimate = 0.0;
        const double attempted = length;
        for (int attempt = 0;; ++attempt) {
            end = time_ + length >= breakpoint ? breakpoint : time_ + length;
            length = end - time_;
            endInput = input.at(end);
            endBasis = piece.basis(length);

            // Predict with the terms carried on from the last piece
            Cubic carried = previous.shifted(startSlope);
            piece.setForcing(carried.linear, carried.quadratic, carried.cubic);
            auto predicted = piece.at(endBasis);
            double largest = std::max(std::abs(predicted.first), std::abs(predicted.second));
            if (largest > 1.5 * nodeStep && attempt < 30) {
                length *= 0.9 * nodeStep / largest;
                restart();
                continue;
            }

            // Evaluate the device at the predicted end and correct the terms
            evaluated = predicted.first;
            if (hasInner_)
                endInner = advanceInner(piece, length, inputSlope, endRate);
            last = eq_.currents(endInput, v1_ + evaluated, endInner);
            // The mean of the start and end capacitance moves node 1's charge by the trapezoidal
            // rule over the piece; the piece is solved again with it until it holds within 1e-4.
            // A piece across which the capacitance moves too far is halved. The capacitance is
            // continuous in the levels, so a piece that still fails after kMaxHalvings is a fault.
            if (!eq_.held.empty()) {
                double endCapacitance = capacitanceAt(v1_ + evaluated, endInner);
                double mean = 0.5 * (startCapacitance + endCapacitance);
                if (detail::capacitanceMovesTooFar(startCapacitance, endCapacitance)) {
                    if (halvings >= kMaxHalvings)
                        throw Error("stage: node 1's capacitance moves from " + formatNumber(startCapacitance) +
                                    " to " + formatNumber(endCapacitance) + " F across a piece of " +
                                    formatNumber(length) + " s after " + std::to_string(kMaxHalvings) + " halvings");
                    ++halvings;
                    length *= 0.5;
                    restart();
                    continue;
                }
                if (std::abs(mean - capacitance) > 1e-4 * capacitance && averaged < 4) {
                    ++averaged;
                    capacitance = mean;
                    slope1 = (eq_.miller * inputSlope + now.net() - resistorCurrent) / capacitance;
                    if (lumped)
                        slope2 = slope1;
                    piece = makePiece();
                    --attempt;
                    continue;
                }
            }
            double endSlope1 = piece.slope(endBasis).first;
            double remainderEnd = last.net() + conductance * evaluated;
            remainder = Cubic::hermite(length, now.net(), startSlope, remainderEnd,
                                       last.inputSlope * inputSlope + last.openingInnerSlope * endRate.opening +
                                           last.closingInnerSlope * endRate.closing + last.sideSlope * endRate.side +
                                           (conductance - last.conductance) * endSlope1);
            // The error estimate is the larger of two changes at the end: the correction of the
            // carried terms, and what the end slope adds to a quadratic that meets the end value
            piece.setForcing(startSlope, (remainderEnd - now.net() - startSlope * length) / (length * length));
            auto quadraticOnly = piece.at(endBasis);
            piece.setForcing(remainder.linear, remainder.quadratic, remainder.cubic);
            change = piece.at(endBasis);
            estimate = std::max({std::abs(change.first - predicted.first), std::abs(change.second - predicted.second),
                                 std::abs(change.first - quadraticOnly.first),
                                 std::abs(change.second - quadraticOnly.second)}) /
                       tolerance;

            // The short-circuit charge gets the same correction of its own terms
            if (charge_) {
                closingRest = Cubic::hermite(length, now.closing, closingStartSlope,
                                             last.closing + now.closingConductance * evaluated,
                                             last.closingInputSlope * inputSlope +
                                                 last.closingInnerSlope * endRate.closing +
                                                 (now.closingConductance - last.closingConductance) * endSlope1);
                Cubic closingCarried = previousClosing.shifted(closingStartSlope);
                double charge = closingRest.integral(length, now.closing);
                double correction = std::abs(charge - closingCarried.integral(length, now.closing));
                estimate = std::max(estimate, correction / (kChargeTolerance * std::abs(charge) + kChargeFloor));
            }
            if (estimate <= kRejection || attempt >= 30) {
                // With held channels a piece that node 1 takes below Vdsat is solved again up to
                // there, so that the mean capacitance is that of the piece kept. Its new end can lie
                // a hair above Vdsat, and the next piece then crosses at once; that one is kept whole
                // rather than cut to nothing.
                if (saturated && !cut && !eq_.held.empty()) {
                    double offset = saturationEvent(piece, length);
                    if (offset > kLeastCut * length && offset < length && time_ + offset > time_) {
                        cut = true;
                        uncut = length;
                        uncutEnd = end;
                        uncutEstimate = estimate;
                        length = offset;
                        restart();
                        continue;
                    }
                }
                break;
            }
            length *= std::max(0.2, 0.9 * std::pow(estimate, -0.2));
            restart();
        }
        // A piece cut at a breakpoint says little about the length the next one can take, and one cut
        // at Vdsat grows from its length before the cut
        if (!cut) {
            uncut = length;
            uncutEnd = end;
            uncutEstimate = estimate;
        }
        double grow = uncutEstimate > 0.0 ? 0.9 * std::pow(uncutEstimate, -0.2) : 4.0;
        nextLength = std::clamp(grow, 0.2, 4.0) * (uncutEnd == breakpoint ? std::max(uncut, attempted) : uncut);
        previous = remainder;
        previous.length = length;
        previousClosing = closingRest;
        previousClosing.length = length;

        bool shortened = false;
        if (saturated && eq_.held.empty()) {
            double offset = saturationEvent(piece, length);
            if (offset < length) {
                shortened = true;
                length = offset;
                end = time_ + offset;
                endInput = input.at(end);
                endBasis = piece.basis(length);
                change = piece.at(endBasis);
            }
        }

        // Accept, with points at the marked levels, and in the middle unless only the levels count
        if (length > 0.0) {
            std::vector<double> offsets = crossings(piece, length, v1_ + change.first, v2_ + change.second);
            if (!stopAfterLevels_)
                offsets.push_back(0.5 * length);
            std::sort(offsets.begin(), offsets.end());
            for (double offset : offsets) {
                auto at = piece.at(offset);
                record(response, time_ + offset, v1_ + at.first, lumped ? v1_ + at.first : v2_ + at.second);
            }
        }

        // Short-circuit charge. The closing device's current relaxes with node 1, so that part is
        // integrated with the piece's own closed form and only the rest is the quadratic.
        if (charge_)
            response.shortCircuitCharge += closingRest.integral(length, now.closing) -
                                           now.closingConductance * piece.integral(endBasis);

        // A piece cut short steps its inner nodes again, to the new end
        if (shortened && hasInner_)
            endInner = advanceInner(piece, length, inputSlope, endRate);
        time_ = end;
        v1_ += change.first;
        v2_ = lumped ? v1_ : v2_ + change.second;
        vin = endInput;
        inner_ = endInner;
        innerTrend_ = endRate;
        // The end lies within the tolerance of where the device was evaluated, and the rest is
        // carried over with its conductance. A piece cut short is evaluated again.
        if (shortened) {
            now = currentsAt(vin, v1_);
        } else {
            double moved = change.first - evaluated;
            now = last;
            now.closing -= last.closingConductance * moved;
            now.side -= last.sideConductance * moved;
            now.opening += (last.conductance - last.closingConductance - last.sideConductance) * moved;
        }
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
        if (stopAfterLevels_ && time_ >= settle_ && !levels_.empty() && v1_ < levels_.front() &&
            v2_ < levels_.front())
            break;
    }
    return response;
}

}  // namespace

SolveOptions measurementOptions(const Thresholds& thresholds)
{
    SolveOptions options;
    options.levels = {thresholds.outputRise, thresholds.outputFall, thresholds.slewLowerRise,
                      thresholds.slewUpperRise, thresholds.slewLowerFall, thresholds.slewUpperFall};
    options.pieceStep = 0.25;
    options.stopAfterLevels = true;
    options.charge = false;
    return options;
}

StageResponse solveStage(const cell::SwitchingPair& pair, Edge outputEdge, const Pwl& input,
                         const PiLoad& load, const Factors& factors, const SolveOptions& options)
{
    StageEquations equations = detail::makeEquations(pair, outputEdge, input, load, factors);
    return StageSolver(equations, options).solve();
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
