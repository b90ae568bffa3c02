#include "timing/calibrate.h"

#include "core/error.h"

#include <Eigen/Dense>
#include <algorithm>
#include <array>
#include <cmath>

namespace ec::timing {

namespace {

constexpr int kFactorCount = 4;

struct Range {
    double low, high;
};

std::array<Range, kFactorCount> ranges(const FactorBounds& b)
{
    return {{{b.kdriveMin, b.kdriveMax}, {b.kmMin, b.kmMax}, {b.koutMin, b.koutMax}, {b.dvthMin, b.dvthMax}}};
}

const char* const kFactorNames[kFactorCount] = {"kdrive", "km", "kout", "dvth"};

Factors fromScaled(const Eigen::Vector4d& scaled, const FactorBounds& bounds)
{
    auto r = ranges(bounds);
    double value[kFactorCount];
    for (int i = 0; i < kFactorCount; ++i)
        value[i] = r[i].low + scaled[i] * (r[i].high - r[i].low);
    return {value[0], value[1], value[2], value[3]};
}

Eigen::Vector4d toScaled(const Factors& factors, const FactorBounds& bounds)
{
    auto r = ranges(bounds);
    double value[kFactorCount] = {factors.kdrive, factors.km, factors.kout, factors.dvth};
    Eigen::Vector4d scaled;
    for (int i = 0; i < kFactorCount; ++i)
        scaled[i] = (value[i] - r[i].low) / (r[i].high - r[i].low);
    return scaled;
}

double allowance(double measured)
{
    return std::max(0.05 * std::fabs(measured), 2e-12);
}

Eigen::VectorXd residuals(const ArcModel& model, const std::vector<ArcPoint>& points,
                          const std::vector<ArcMeasurement>& measured, const Factors& factors)
{
    std::vector<double> values;
    for (size_t i = 0; i < points.size(); ++i) {
        ArcTiming timing = model(factors, points[i]);
        const ArcMeasurement& m = measured[i];
        values.push_back((timing.delayDriving - m.delayDriving) / allowance(m.delayDriving));
        values.push_back((timing.slewDriving - m.slewDriving) / allowance(m.slewDriving));
        if (m.hasFar) {
            values.push_back((timing.delayFar - m.delayFar) / allowance(m.delayFar));
            values.push_back((timing.slewFar - m.slewFar) / allowance(m.slewFar));
        }
    }
    return Eigen::Map<Eigen::VectorXd>(values.data(), static_cast<Eigen::Index>(values.size()));
}

double worstPercent(const ArcModel& model, const std::vector<ArcPoint>& points,
                    const std::vector<ArcMeasurement>& measured, const Factors& factors)
{
    double worst = 0.0;
    auto consider = [&worst](double model, double reference) {
        worst = std::max(worst, 100.0 * std::fabs(model - reference) / std::fabs(reference));
    };
    for (size_t i = 0; i < points.size(); ++i) {
        ArcTiming timing = model(factors, points[i]);
        consider(timing.delayDriving, measured[i].delayDriving);
        consider(timing.slewDriving, measured[i].slewDriving);
        if (measured[i].hasFar) {
            consider(timing.delayFar, measured[i].delayFar);
            consider(timing.slewFar, measured[i].slewFar);
        }
    }
    return worst;
}

}  // namespace

std::vector<std::string> factorsOnBound(const Factors& factors, const FactorBounds& bounds)
{
    auto r = ranges(bounds);
    double value[kFactorCount] = {factors.kdrive, factors.km, factors.kout, factors.dvth};
    std::vector<std::string> names;
    for (int i = 0; i < kFactorCount; ++i) {
        double margin = 1e-6 * (r[i].high - r[i].low);
        if (value[i] <= r[i].low + margin || value[i] >= r[i].high - margin)
            names.push_back(kFactorNames[i]);
    }
    return names;
}

CalibrationFit fitFactors(const ArcModel& model, const std::vector<ArcPoint>& points,
                          const std::vector<ArcMeasurement>& measured, const FactorBounds& bounds)
{
    if (points.empty() || points.size() != measured.size())
        throw Error("calibration needs one measurement for every training point");

    Eigen::Vector4d scaled = toScaled(Factors(), bounds);
    Eigen::VectorXd r = residuals(model, points, measured, fromScaled(scaled, bounds));
    double cost = r.squaredNorm();
    double damping = 1e-3;
    int iteration = 0;
    constexpr int kMaxIterations = 60;
    constexpr double kStep = 1e-4;

    for (; iteration < kMaxIterations; ++iteration) {
        Eigen::MatrixXd jacobian(r.size(), kFactorCount);
        for (int j = 0; j < kFactorCount; ++j) {
            Eigen::Vector4d shifted = scaled;
            double h = shifted[j] + kStep > 1.0 ? -kStep : kStep;
            shifted[j] += h;
            jacobian.col(j) = (residuals(model, points, measured, fromScaled(shifted, bounds)) - r) / h;
        }
        Eigen::Vector4d gradient = jacobian.transpose() * r;

        // Factors held on a bound by a gradient that points outward stay out of the step.
        std::array<bool, kFactorCount> free{};
        for (int j = 0; j < kFactorCount; ++j)
            free[j] = !((scaled[j] <= 0.0 && gradient[j] > 0.0) || (scaled[j] >= 1.0 && gradient[j] < 0.0));

        bool improved = false;
        for (int attempt = 0; attempt < 12 && !improved; ++attempt) {
            Eigen::Matrix4d normal = jacobian.transpose() * jacobian;
            for (int j = 0; j < kFactorCount; ++j) {
                normal(j, j) += damping * std::max(normal(j, j), 1e-9);
                if (!free[j]) {
                    normal.row(j).setZero();
                    normal.col(j).setZero();
                    normal(j, j) = 1.0;
                }
            }
            Eigen::Vector4d rhs = -gradient;
            for (int j = 0; j < kFactorCount; ++j)
                if (!free[j])
                    rhs[j] = 0.0;
            Eigen::Vector4d step = normal.ldlt().solve(rhs);
            Eigen::Vector4d trial = (scaled + step).cwiseMax(0.0).cwiseMin(1.0);
            Eigen::VectorXd trialResiduals = residuals(model, points, measured, fromScaled(trial, bounds));
            double trialCost = trialResiduals.squaredNorm();
            if (trialCost < cost) {
                double change = (trial - scaled).cwiseAbs().maxCoeff();
                scaled = trial;
                r = trialResiduals;
                bool converged = cost - trialCost < 1e-10 * cost || change < 1e-7;
                cost = trialCost;
                damping = std::max(damping / 3.0, 1e-9);
                improved = true;
                if (converged)
                    iteration = kMaxIterations;
            } else {
                damping *= 4.0;
            }
        }
        if (!improved)
            break;
    }

    CalibrationFit fit;
    fit.factors = fromScaled(scaled, bounds);
    fit.onBound = factorsOnBound(fit.factors, bounds);
    fit.worstError = r.size() ? r.cwiseAbs().maxCoeff() : 0.0;
    fit.worstErrorPercent = worstPercent(model, points, measured, fit.factors);
    fit.iterations = std::min(iteration, kMaxIterations);
    return fit;
}

double bandMaxLoad(double driveMultiple)
{
    return kBandLoadPerDrive * driveMultiple;
}

bool inBand(const ArcPoint& point, double driveMultiple)
{
    return point.load.r == 0.0 && point.load.c2 == 0.0 && point.slew >= kBandMinSlew &&
           point.slew <= kBandMaxSlew && point.load.c1 >= kMinLoad && point.load.c1 <= bandMaxLoad(driveMultiple);
}

std::vector<ArcPoint> bandTrainingPoints(double driveMultiple)
{
    auto inside = [](double low, double high, double share) { return low * std::pow(high / low, share); };
    std::vector<ArcPoint> points;
    for (double slewShare : {0.2, 0.8})
        for (double loadShare : {0.2, 0.8}) {
            ArcPoint point;
            point.slew = inside(kBandMinSlew, kBandMaxSlew, slewShare);
            point.load.c1 = inside(kMinLoad, bandMaxLoad(driveMultiple), loadShare);
            points.push_back(point);
        }
    return points;
}

ArcPoint shieldedTrainingPoint()
{
    ArcPoint point;
    point.slew = 40e-12;
    point.load = {1.2e-15, 5e3, 250e-15};
    return point;
}

std::vector<ArcPoint> trainingPoints(double driveMultiple, std::uint32_t seed)
{
    std::vector<ArcPoint> points = baseTrainingPoints(driveMultiple, seed);
    std::vector<ArcPoint> band = bandTrainingPoints(driveMultiple);
    points.insert(points.end(), band.begin(), band.end());
    points.push_back(shieldedTrainingPoint());
    return points;
}

std::vector<ArcPoint> baseTrainingPoints(double driveMultiple, std::uint32_t seed)
{
    std::vector<ArcPoint> points;
    double maxLoad = kMaxLoad * driveMultiple;
    // The grid stays a tenth of the range (in log) inside its ends, because the unseen points hold
    // the four corners of the range and lie at least 10% from every training point.
    auto inside = [](double low, double high, int step) {
        return low * std::pow(high / low, 0.1 + 0.8 * step / 3.0);
    };
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j) {
            ArcPoint point;
            point.slew = inside(kMinSlew, kMaxSlew, i);
            point.load.c1 = inside(kMinLoad, maxLoad, j);
            points.push_back(point);
        }
    Draw draw(seed);
    for (int k = 0; k < 8; ++k) {
        ArcPoint point;
        point.slew = draw.logUniform(kMinSlew, kMaxSlew);
        point.load.c1 = draw.logUniform(kMinLoad, 50e-15 * driveMultiple);
        point.load.r = draw.logUniform(100.0, 5000.0);
        point.load.c2 = draw.logUniform(5e-15, maxLoad);
        points.push_back(point);
    }
    return points;
}

}  // namespace ec::timing
