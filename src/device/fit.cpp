#include "device/fit.h"

#include "core/error.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

#include <time.h>

namespace ec::device {

double boundRatio(double law, double real, double ion)
{
    double allowed = std::max(kLocalBound * std::fabs(real), kIonBound * std::fabs(ion));
    return std::fabs(law - real) / allowed;
}

MinimizerResult levenbergMarquardt(const Residuals& residuals, Eigen::VectorXd start, int maxIterations)
{
    if (!residuals.evaluate || !residuals.jacobian)
        throw Error("fit: residuals or their Jacobian missing");
    const int p = static_cast<int>(start.size());
    Eigen::VectorXd x = start;
    if (residuals.project)
        residuals.project(x);
    Eigen::VectorXd r(residuals.count);
    residuals.evaluate(x, r);
    if (!r.allFinite())
        throw Error("fit: residuals at the start point are not finite");
    double cost = 0.5 * r.squaredNorm();
    double damping = 1e-3;

    MinimizerResult result;
    Eigen::MatrixXd jacobian(residuals.count, p);
    Eigen::VectorXd trial(residuals.count);
    int iteration = 0;
    for (; iteration < maxIterations; ++iteration) {
        residuals.jacobian(x, jacobian);

        // normal equations, lower half only, which is all that ldlt reads
        Eigen::MatrixXd normal = Eigen::MatrixXd::Zero(p, p);
        normal.selfadjointView<Eigen::Lower>().rankUpdate(jacobian.transpose());
        Eigen::VectorXd gradient = jacobian.transpose() * r;
        Eigen::VectorXd diagonal = normal.diagonal().cwiseMax(1e-12);

        bool accepted = false;
        double previous = cost;
        for (int attempt = 0; attempt < 16 && !accepted; ++attempt) {
            Eigen::MatrixXd damped = normal;
            damped.diagonal() += damping * diagonal;
            Eigen::VectorXd dx = damped.ldlt().solve(-gradient);
            Eigen::VectorXd candidate = x + dx;
            if (residuals.project)
                residuals.project(candidate);
            residuals.evaluate(candidate, trial);
            double trialCost = trial.allFinite() ? 0.5 * trial.squaredNorm() : std::numeric_limits<double>::infinity();
            if (trialCost < cost) {
                x = candidate;
                r = trial;
                cost = trialCost;
                damping = std::max(damping / 3.0, 1e-9);
                accepted = true;
            } else {
                damping *= 4.0;
            }
        }
        if (!accepted || previous - cost < 1e-12 * previous)
            break;
    }
    result.x = x;
    result.cost = cost;
    result.iterations = iteration + 1;
    return result;
}

namespace {

constexpr int kReweightRounds = 10;
constexpr int kRoundIterations = 40;
constexpr double kWeightCeiling = 10.0;
// the lateral term and its length term in lawParameters
constexpr int kLateralFirst = 21;
constexpr int kLateralParameters = 2;
// the stack terms, the entries after the lateral ones, of which the first four are freed first
constexpr int kStackFirst = 23;
constexpr int kStackParameters = kLawParameterCount - kStackFirst;
constexpr int kStackCore = 4;
// Bound on the shield, which keeps the drain voltage of DIBL and lambda from stopping below 50 mV.
// Past it the shield and the DIBL and lambda terms grow together without changing the current, and
// the stack fit at tt_1p20V_m40C spent its steps walking out to shields of 1e14 along that valley.
constexpr double kShieldLimit = 20.0;
// Starts of the stack stage: the shield at these multiples of 1 / VDD, and the series term at
// these shares of the saturation voltage at full drive, each with and without the reshaped law.
constexpr double kShieldStarts[] = {2.0, 0.5, 8.0};
constexpr double kSeriesStarts[] = {1.0, 0.25};
constexpr size_t kStackReweighted = 2;
// The local targets may take a law's worst fitted point up to this share of the playback bound, or
// to the worst point of the law without them where that is larger. At 0.9, chosen over the whole
// fit, 22 kinds of the nine corners missed the bound at the widths that the fit leaves out.
constexpr double kBoundShare = 0.8;
constexpr double kTargetSteps[] = {4.0, 2.0, 1.0};
// A law of the last part must lower the worst error over the targets by this share, so that bound
// margin is not spent on a gain that does not count.
constexpr double kTargetGain = 0.02;
// dW, dL and the length and width terms in lawParameters
constexpr int kGeometryTerms[] = {6, 7, 9, 10, 11, 12, 17, 18, 20, 22, 28, 29, 30};
// An entry within this share of its bound (in the units of lawParameters) is reported on it. The
// projection leaves a bounded entry 1e-6 inside.
constexpr double kOnBound = 1e-4;

bool sameGeometry(const Geometry& a, const Geometry& b)
{
    return a.width == b.width && a.length == b.length && a.fingers == b.fingers;
}

// The sized law of one geometry and the factors that carry slopes of its constants back to the
// fitted parameters.
struct ChainTerms {
    SizedLaw sized;
    double lengthFactor = 0.0;
    double widthFactor = 0.0;
    double scalePerWidthLoss = 0.0;    // A/V^n per um of dW
    double scalePerLengthLoss = 0.0;   // A/V^n per um of dL
    double moderateWidth = 0.0;
    double seriesPerRoot = 0.0;        // d(sized series) / d(square root of series)
    double ceilingPerRoot = 0.0;
    double shieldPerRoot = 0.0;
};

ChainTerms chainTerms(const CurrentLaw& law, const Geometry& geometry)
{
    ChainTerms terms;
    terms.sized = law.at(geometry);
    terms.lengthFactor = 1.0 - kReferenceLength / geometry.length;
    terms.widthFactor = kReferenceWidth * geometry.fingers / geometry.width - 1.0;
    double channelWidth = geometry.width / geometry.fingers - law.widthLoss(geometry);
    terms.scalePerWidthLoss = -1e-6 * terms.sized.scale / channelWidth;
    terms.scalePerLengthLoss = 1e-6 * terms.sized.scale / (geometry.length - law.dl);
    terms.moderateWidth = law.moderateWidth;
    terms.seriesPerRoot = 2.0 * std::sqrt(law.series) *
                          std::exp(law.seriesLength * terms.lengthFactor + law.seriesWidth * terms.widthFactor);
    terms.ceilingPerRoot = 2.0 * std::sqrt(law.ceilingInverse) * std::exp(law.ceilingLength * terms.lengthFactor);
    terms.shieldPerRoot = 2.0 * std::sqrt(law.shield);
    return terms;
}

double parameterSlopes(const ChainTerms& terms, double vgs, double vds, double* slopes)
{
    SizedSlopes sized;
    double id = terms.sized.current(vgs, vds, sized);
    slopes[0] = sized.thresholdZero;
    slopes[1] = sized.scale * terms.sized.scale;
    slopes[2] = sized.exponent;
    slopes[3] = sized.k;
    slopes[4] = sized.m;
    slopes[5] = sized.outputSlope;
    slopes[6] = sized.scale * terms.scalePerWidthLoss;
    slopes[7] = sized.scale * terms.scalePerLengthLoss;
    slopes[8] = sized.sigma;
    slopes[9] = sized.thresholdZero * terms.lengthFactor;
    slopes[10] = sized.sigma * terms.lengthFactor;
    slopes[11] = sized.outputSlope * terms.lengthFactor;
    slopes[12] = sized.exponent * terms.lengthFactor;
    slopes[13] = sized.moderateWidth * terms.moderateWidth;
    slopes[14] = sized.theta;
    slopes[15] = sized.shape;
    slopes[16] = sized.kappa;
    slopes[17] = sized.thresholdZero * terms.widthFactor;
    slopes[18] = sized.sigma * terms.widthFactor;
    slopes[19] = sized.sigmaDrain;
    slopes[20] = sized.scale * terms.scalePerWidthLoss * terms.lengthFactor;
    slopes[21] = sized.thetaLateral;
    slopes[22] = sized.thetaLateral * terms.lengthFactor;
    slopes[23] = sized.series * terms.seriesPerRoot;
    slopes[24] = sized.ceilingInverse * terms.ceilingPerRoot;
    slopes[25] = sized.shield * terms.shieldPerRoot;
    slopes[26] = sized.ceilingSharpness;
    slopes[27] = sized.ceilingSlope;
    slopes[28] = sized.series * terms.sized.series * terms.lengthFactor;
    slopes[29] = sized.ceilingInverse * terms.sized.ceilingInverse * terms.lengthFactor;
    slopes[30] = sized.series * terms.sized.series * terms.widthFactor;
    return id;
}

void ratios(const CurrentLaw& law, const std::vector<IvPoint>& points, const std::vector<double>& weights,
            const std::vector<double>& allowed, Eigen::VectorXd& out)
{
    if (!plausibleLaw(law)) {
        out.setConstant(1e6);
        return;
    }
    SizedLaw sized;
    const Geometry* geometry = nullptr;
    for (size_t i = 0; i < points.size(); ++i) {
        const IvPoint& point = points[i];
        if (!geometry || !sameGeometry(*geometry, point.geometry)) {
            geometry = &point.geometry;
            sized = law.at(*geometry);
        }
        out[static_cast<Eigen::Index>(i)] =
            weights[i] * (sized.current(point.vgs, point.vds) - point.id) / allowed[i];
    }
}

void ratioSlopes(const CurrentLaw& law, const std::vector<IvPoint>& points, const std::vector<double>& weights,
                 const std::vector<double>& allowed, Eigen::MatrixXd& out)
{
    if (!plausibleLaw(law)) {
        out.setZero();
        return;
    }
    ChainTerms terms;
    const Geometry* geometry = nullptr;
    double slopes[kLawParameterCount];
    for (size_t i = 0; i < points.size(); ++i) {
        const IvPoint& point = points[i];
        if (!geometry || !sameGeometry(*geometry, point.geometry)) {
            geometry = &point.geometry;
            terms = chainTerms(law, *geometry);
        }
        parameterSlopes(terms, point.vgs, point.vds, slopes);
        double factor = weights[i] / allowed[i];
        Eigen::Index row = static_cast<Eigen::Index>(i);
        for (int j = 0; j < kLawParameterCount; ++j)
            out(row, j) = factor * slopes[j];
    }
}

double startScale(const std::vector<IvPoint>& points, double vdd, double vth, double n)
{
    std::vector<double> scales;
    for (const IvPoint& point : points)
        scales.push_back(point.ion * point.geometry.length / (point.geometry.width * std::pow(vdd - vth, n)));
    std::nth_element(scales.begin(), scales.begin() + scales.size() / 2, scales.end());
    return scales[scales.size() / 2];
}

// A start for the stack terms from the law `x`: the series term at the saturation voltage of full
// drive, the ceiling at the saturation current there and the shield at 2 / VDD. `reshaped` also
// puts n at 2.5 and theta at 0 with b set for the same current at full drive, because the best law
// without the ceiling often has theta in the thousands, from where no step reaches a law with one.
Eigen::VectorXd stackStart(Eigen::VectorXd x, double vdd, bool reshaped, double shield, double series)
{
    double full = lawFromParameters(x).effectiveOverdrive(vdd - x[0]);
    if (reshaped) {
        double before = std::pow(full, x[2]) / (1.0 + x[14] * full);
        x[2] = 2.5;
        x[14] = 0.0;
        x[kLateralFirst] = 0.0;
        x[kLateralFirst + 1] = 0.0;
        x[1] += std::log(before / std::pow(full, x[2]));
    }
    double saturated = std::pow(full, x[2]) / (1.0 + x[14] * full);
    double vdsat = x[3] * std::pow(full, x[4]) / (1.0 + x[16] * full);
    x.tail(kStackParameters).setZero();
    x[kStackFirst] = std::sqrt(series * vdsat / saturated);
    x[kStackFirst + 1] = std::sqrt(1.0 / saturated);
    x[kStackFirst + 2] = std::sqrt(shield / vdd);
    x[kStackFirst + 3] = 2.0;
    return x;
}

}  // namespace

namespace {

constexpr double kNone = std::numeric_limits<double>::infinity();

// The plausibility bounds in the units of the law, each with its entry in lawParameters.
struct ParameterBound {
    const char* name;
    double CurrentLaw::*field;
    int index;
    double low;
    double high;
};

const ParameterBound kBounds[] = {
    {"n", &CurrentLaw::n, 2, 0.3, 4.0},
    {"k", &CurrentLaw::k, 3, 0.01, kNone},
    {"m", &CurrentLaw::m, 4, 0.05, 2.0},
    {"dw", &CurrentLaw::dw, 6, -kNone, 0.3e-6},
    {"dl", &CurrentLaw::dl, 7, -kNone, 0.1e-6},
    {"moderate_width", &CurrentLaw::moderateWidth, 13, 1e-3, 1.0},
    {"theta", &CurrentLaw::theta, 14, -0.5, kNone},
    {"shape", &CurrentLaw::shape, 15, 0.5, 20.0},
    {"kappa", &CurrentLaw::kappa, 16, -0.7, kNone},
    {"shield", &CurrentLaw::shield, 25, -kNone, kShieldLimit},
    {"ceiling_sharpness", &CurrentLaw::ceilingSharpness, 26, 0.5, 10.0},
    {"ceiling_slope", &CurrentLaw::ceilingSlope, 27, -0.5, kNone},
};

// A bound in the units of lawParameters: widths and lengths in um, the log of moderateWidth and
// the square root of the shield.
double entryUnits(int index, double value)
{
    if (std::isinf(value))
        return value;
    if (index == 6 || index == 7)
        return value * 1e6;
    if (index == 13)
        return std::log(value);
    if (index == 25)
        return std::sqrt(value);
    return value;
}

}  // namespace

bool plausibleLaw(const CurrentLaw& law)
{
    for (const ParameterBound& bound : kBounds) {
        double value = law.*bound.field;
        if (!(value > bound.low && value < bound.high))
            return false;
    }
    return true;
}

std::vector<std::string> parametersOnBounds(const CurrentLaw& law)
{
    std::vector<std::string> found;
    Eigen::VectorXd x = lawParameters(law);
    for (const ParameterBound& bound : kBounds) {
        double value = x[bound.index];
        for (double edge : {bound.low, bound.high}) {
            double limit = entryUnits(bound.index, edge);
            if (std::isinf(limit) || std::fabs(value - limit) > kOnBound * std::max(1.0, std::fabs(limit)))
                continue;
            char text[160];
            std::snprintf(text, sizeof text, "%s %.7g on its %s bound of %g", bound.name, law.*bound.field,
                          edge == bound.low ? "lower" : "upper", edge);
            found.push_back(text);
        }
    }
    return found;
}

// A step across a bound used to fail, which stopped the fit of the stack terms on the bounds of
// theta and kappa. The square roots stay positive, so their slopes keep their sign.
void projectParameters(Eigen::VectorXd& x)
{
    if (x.size() != kLawParameterCount)
        throw Error("fit: a parameter vector needs " + std::to_string(kLawParameterCount) + " entries");
    constexpr double margin = 1e-6;
    for (int j = kStackFirst; j < kStackFirst + 3; ++j)
        x[j] = std::fabs(x[j]);
    for (const ParameterBound& bound : kBounds) {
        double low = entryUnits(bound.index, bound.low), high = entryUnits(bound.index, bound.high);
        if (!std::isinf(low))
            x[bound.index] = std::max(x[bound.index], low + margin);
        if (!std::isinf(high))
            x[bound.index] = std::min(x[bound.index], high - margin);
    }
}

Eigen::VectorXd lawParameters(const CurrentLaw& law)
{
    Eigen::VectorXd x(kLawParameterCount);
    x << law.vth, std::log(law.b), law.n, law.k, law.m, law.lambda, law.dw * 1e6, law.dl * 1e6, law.sigma,
        law.vthLength, law.sigmaLength, law.lambdaLength, law.nLength, std::log(law.moderateWidth), law.theta, law.shape, law.kappa,
        law.vthWidth, law.sigmaWidth, law.sigmaDrain, law.dwLength * 1e6, law.thetaLateral,
        law.thetaLateralLength, std::sqrt(law.series), std::sqrt(law.ceilingInverse), std::sqrt(law.shield),
        law.ceilingSharpness, law.ceilingSlope, law.seriesLength, law.ceilingLength, law.seriesWidth;
    return x;
}

CurrentLaw lawFromParameters(const Eigen::VectorXd& x)
{
    CurrentLaw law;
    law.vth = x[0];
    law.b = std::exp(x[1]);
    law.n = x[2];
    law.k = x[3];
    law.m = x[4];
    law.lambda = x[5];
    law.dw = x[6] * 1e-6;
    law.dl = x[7] * 1e-6;
    law.sigma = x[8];
    law.vthLength = x[9];
    law.sigmaLength = x[10];
    law.lambdaLength = x[11];
    law.nLength = x[12];
    law.moderateWidth = std::exp(x[13]);
    law.theta = x[14];
    law.shape = x[15];
    law.kappa = x[16];
    law.vthWidth = x[17];
    law.sigmaWidth = x[18];
    law.sigmaDrain = x[19];
    law.dwLength = x[20] * 1e-6;
    law.thetaLateral = x[21];
    law.thetaLateralLength = x[22];
    law.series = x[23] * x[23];
    law.ceilingInverse = x[24] * x[24];
    law.shield = x[25] * x[25];
    law.ceilingSharpness = x[26];
    law.ceilingSlope = x[27];
    law.seriesLength = x[28];
    law.ceilingLength = x[29];
    law.seriesWidth = x[30];
    return law;
}

double currentSlopes(const CurrentLaw& law, const Geometry& geometry, double vgs, double vds,
                     Eigen::Ref<Eigen::VectorXd> slopes)
{
    if (slopes.size() != kLawParameterCount)
        throw Error("fit: slopes need " + std::to_string(kLawParameterCount) + " entries");
    return parameterSlopes(chainTerms(law, geometry), vgs, vds, slopes.data());
}

namespace {

double threadCpuSeconds()
{
    timespec now{};
    if (clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now) != 0)
        throw Error("fit: no thread CPU clock");
    return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

}  // namespace

bool deepLinear(const IvPoint& point, double vdd)
{
    constexpr double slack = 1e-9;
    return point.vgs >= vdd - kDeepLinearGate - slack && point.vgs <= vdd + slack && point.vds > slack &&
           point.vds <= kDeepLinearDrainShare * vdd + slack;
}

bool nearThreshold(const IvPoint& point, double vdd)
{
    return point.vds >= 0.5 * vdd - 1e-9 && point.id >= kThresholdLow * point.ion && point.id <= kThresholdHigh * point.ion;
}

double allowedError(const IvPoint& point)
{
    return std::max(kLocalBound * point.id, kIonBound * point.ion);
}

double targetError(const IvPoint& point, double vdd, const FitTargets& targets)
{
    double allowed = allowedError(point);
    if (deepLinear(point, vdd))
        allowed = std::min(allowed, targets.deepLinear * point.id);
    if (nearThreshold(point, vdd))
        allowed = std::min(allowed, targets.nearThreshold * point.id);
    return allowed;
}

LawFit fitLaw(const std::vector<IvPoint>& points, double vdd, const FitTargets& targets)
{
    if (points.size() < 50)
        throw Error("fit: too few I-V points (" + std::to_string(points.size()) + ")");
    if (!(targets.deepLinear > 0.0) || !(targets.nearThreshold > 0.0))
        throw Error("fit: the local targets must be positive");
    for (const IvPoint& point : points)
        if (!std::isfinite(point.id) || !std::isfinite(point.vgs) || !std::isfinite(point.vds) || !(point.ion > 0.0) ||
            !std::isfinite(point.ion))
            throw Error("fit: an I-V point with a current that is not finite or an on current that is not positive");
    const double startCpu = threadCpuSeconds();

    // Points of one geometry leave the length and width terms free to trade with the others, so
    // they are held at zero there.
    bool oneGeometry = std::all_of(points.begin(), points.end(),
                                   [&](const IvPoint& point) { return sameGeometry(point.geometry, points.front().geometry); });

    // Each residual is the error over the point's allowance: the playback bound in the first part of
    // the fit, and the tighter local target in the deep-linear and near-threshold regions in the last.
    std::vector<double> bound(points.size()), target(points.size());
    for (size_t i = 0; i < points.size(); ++i) {
        bound[i] = allowedError(points[i]);
        target[i] = targetError(points[i], vdd, targets);
    }
    const std::vector<double>* allowed = &bound;
    std::vector<double> weights(points.size(), 1.0);
    Residuals residuals;
    residuals.count = static_cast<int>(points.size());
    residuals.evaluate = [&](const Eigen::VectorXd& x, Eigen::VectorXd& out) {
        ratios(lawFromParameters(x), points, weights, *allowed, out);
    };
    bool lateralFree = false;
    int stackFree = 0;   // how many of the stack terms are free
    residuals.jacobian = [&](const Eigen::VectorXd& x, Eigen::MatrixXd& out) {
        ratioSlopes(lawFromParameters(x), points, weights, *allowed, out);
        if (!lateralFree)
            out.middleCols(kLateralFirst, kLateralParameters).setZero();
        out.middleCols(kStackFirst + stackFree, kStackParameters - stackFree).setZero();
        if (oneGeometry)
            for (int column : kGeometryTerms)
                out.col(column).setZero();
    };
    residuals.project = projectParameters;

    // Starts across the threshold range. The starts and a first set of reweighting rounds hold the
    // lateral term at zero, and a second set frees it from the best law of the first. Free from the
    // start, or freed right after the starts, it drove the steps onto the plausibility bounds at
    // ss_1p08V_m40C.
    MinimizerResult best;
    best.cost = std::numeric_limits<double>::infinity();
    for (double vth : {0.25, 0.35, 0.45, 0.55}) {
        CurrentLaw start;
        start.vth = vth;
        start.n = 1.3;
        start.b = startScale(points, vdd, vth, start.n);
        start.k = 0.5;
        start.m = 0.6;
        start.lambda = 0.05;
        start.sigma = 0.02;
        MinimizerResult trial = levenbergMarquardt(residuals, lawParameters(start));
        if (trial.cost < best.cost)
            best = trial;
    }

    // Worst points of a law over the bound and over the targets. `current` is left holding the
    // unweighted residuals of the allowance in use.
    Eigen::VectorXd current(residuals.count);
    struct Score {
        double bound = 0.0;
        double target = 0.0;
    };
    auto scoreOf = [&](const Eigen::VectorXd& x) {
        std::fill(weights.begin(), weights.end(), 1.0);
        residuals.evaluate(x, current);
        Score score;
        for (Eigen::Index i = 0; i < current.size(); ++i) {
            double error = std::fabs(current[i]) * (*allowed)[i];
            score.bound = std::max(score.bound, error / bound[i]);
            score.target = std::max(score.target, error / target[i]);
        }
        return score;
    };
    // The first part keeps the law of the smallest worst error over the bound. The last keeps one of
    // a smaller worst error over the targets only while its worst error over the bound stays within
    // `ceiling`.
    bool local = false;
    double ceiling = 0.0;
    Score bestScore = scoreOf(best.x);
    auto offer = [&](const MinimizerResult& trial, const Score& score) {
        bool better = local ? score.bound <= ceiling && score.target < (1.0 - kTargetGain) * bestScore.target
                            : score.bound < bestScore.bound;
        if (better) {
            bestScore = score;
            best = trial;
        }
    };

    // Reweighting rounds towards the worst points (Lawson's scheme): the weights accumulate, so
    // the least-squares fit moves towards the smallest worst error rather than the smallest rms.
    // `current` must hold the unweighted residuals of x on entry.
    auto reweight = [&](Eigen::VectorXd x) {
        std::vector<double> accumulated(points.size(), 1.0);
        for (int round = 0; round < kReweightRounds; ++round) {
            double mean = current.cwiseAbs().mean();
            if (!(mean > 0.0))
                break;
            for (size_t i = 0; i < points.size(); ++i) {
                double share = std::fabs(current[static_cast<Eigen::Index>(i)]) / mean;
                accumulated[i] = std::clamp(accumulated[i] * std::sqrt(share), 1.0, kWeightCeiling);
            }
            weights = accumulated;
            MinimizerResult refined = levenbergMarquardt(residuals, x, kRoundIterations);
            x = refined.x;
            offer(refined, scoreOf(x));
        }
    };
    reweight(best.x);

    lateralFree = true;
    MinimizerResult freed = levenbergMarquardt(residuals, best.x);
    offer(freed, scoreOf(freed.x));
    reweight(freed.x);

    // The stack terms come last, from the best law so far, which they leave unchanged at zero.
    // The series term, the ceiling, its sharpness and the shield are freed first, from a fixed set
    // of starts, and the two of lowest cost are reweighted. Their length, width and slope terms
    // follow from the best law.
    stackFree = kStackCore;
    Eigen::VectorXd base = best.x;
    std::vector<MinimizerResult> trials;
    for (bool reshaped : {false, true})
        for (double shield : kShieldStarts)
            for (double series : kSeriesStarts) {
                std::fill(weights.begin(), weights.end(), 1.0);
                MinimizerResult trial = levenbergMarquardt(residuals, stackStart(base, vdd, reshaped, shield, series));
                offer(trial, scoreOf(trial.x));
                trials.push_back(trial);
            }
    std::stable_sort(trials.begin(), trials.end(),
                     [](const MinimizerResult& a, const MinimizerResult& b) { return a.cost < b.cost; });
    for (size_t i = 0; i < trials.size() && i < kStackReweighted; ++i) {
        scoreOf(trials[i].x);
        reweight(trials[i].x);
    }

    stackFree = kStackParameters;
    std::fill(weights.begin(), weights.end(), 1.0);
    MinimizerResult whole = levenbergMarquardt(residuals, best.x);
    offer(whole, scoreOf(whole.x));
    reweight(whole.x);

    // The local targets last, from the best law over the bound, which they may not take past the
    // larger of kBoundShare and its own worst point. They are taken up in steps from four times
    // their size, because the full targets at once often moved the law past that ceiling at the
    // first step, where a looser pull stays inside it.
    LawFit fit;
    fit.plainRatio = bestScore.bound;
    local = true;
    ceiling = std::max(kBoundShare, bestScore.bound);
    std::vector<double> scaled(points.size());
    allowed = &scaled;
    for (double scale : kTargetSteps) {
        for (size_t i = 0; i < points.size(); ++i)
            scaled[i] = std::min(bound[i], scale * target[i]);
        if (scale == kTargetSteps[0])
            bestScore = scoreOf(best.x);
        MinimizerResult tightened = levenbergMarquardt(residuals, best.x, kRoundIterations);
        offer(tightened, scoreOf(tightened.x));
        reweight(tightened.x);
    }

    fit.law = lawFromParameters(best.x);
    fit.iterations = best.iterations;
    std::fill(weights.begin(), weights.end(), 1.0);
    ratios(fit.law, points, weights, bound, current);
    fit.rmsRatio = std::sqrt(current.squaredNorm() / current.size());
    fit.worstRatio = current.cwiseAbs().maxCoeff();
    fit.targetRatio = bestScore.target;
    fit.points = static_cast<int>(points.size());
    fit.cpuSeconds = threadCpuSeconds() - startCpu;
    return fit;
}

}  // namespace ec::device
