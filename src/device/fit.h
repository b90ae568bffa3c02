#pragma once

#include "device/law.h"

#include <Eigen/Dense>

#include <functional>
#include <string>
#include <vector>

namespace ec::device {

// Local playback bound: 3% of Id, or 0.2% of Ion where that is larger.
constexpr double kLocalBound = 0.03;
constexpr double kIonBound = 0.002;

// Error of `law` against `real` as a fraction of the allowed error (1.0 is exactly on the bound).
double boundRatio(double law, double real, double ion);

struct Residuals {
    std::function<void(const Eigen::VectorXd& x, Eigen::VectorXd& residual)> evaluate;
    // Jacobian at x, one row a residual
    std::function<void(const Eigen::VectorXd& x, Eigen::MatrixXd& jacobian)> jacobian;
    // Optional: moves a start or a trial step back inside the parameters' bounds
    std::function<void(Eigen::VectorXd& x)> project;
    int count = 0;
};

struct MinimizerResult {
    Eigen::VectorXd x;
    double cost = 0.0;  // half the sum of squared residuals
    int iterations = 0;
};

// Levenberg-Marquardt. Parameters should be scaled to order one.
MinimizerResult levenbergMarquardt(const Residuals& residuals, Eigen::VectorXd start, int maxIterations = 200);

struct IvPoint {
    Geometry geometry;
    double vgs = 0.0;   // V, magnitude
    double vds = 0.0;   // V, magnitude
    double id = 0.0;    // A, magnitude
    double ion = 0.0;   // A, same geometry at |Vgs| = |Vds| = VDD
};

// The fitted parameters as one vector of entries of order one: log b and log moderateWidth, widths
// and lengths in um, the square roots of series, ceilingInverse and shield, the rest as they are.
constexpr int kLawParameterCount = 31;
Eigen::VectorXd lawParameters(const CurrentLaw& law);
CurrentLaw lawFromParameters(const Eigen::VectorXd& x);

// The bounds that a law must keep during the fit, outside of which its steps are refused.
bool plausibleLaw(const CurrentLaw& law);
// Moves each bounded entry of a parameter vector just inside its bound of plausibleLaw. A step that
// crosses a bound then ends on it rather than failing. The square roots are kept positive.
void projectParameters(Eigen::VectorXd& x);
// One line for each parameter that lies on a bound of plausibleLaw, for example
// "n 3.999999 on its upper bound of 4".
std::vector<std::string> parametersOnBounds(const CurrentLaw& law);

// Id and its slope with respect to each entry of lawParameters(law).
double currentSlopes(const CurrentLaw& law, const Geometry& geometry, double vgs, double vds,
                     Eigen::Ref<Eigen::VectorXd> slopes);

// Regions where the arcs need the law closer than the playback bound. Deep in the linear region at
// full gate drive a shielded driving point crawls past 80% of its swing, so the region reaches a
// quarter of VDD. The saturated currents of 1 to 10% of Ion are where a slow input's output tail
// turns. The law's own vth is a parameter of its form, so the second region is set by the current
// and not by a gate voltage.
constexpr double kDeepLinearGate = 0.1;         // V below VDD
constexpr double kDeepLinearDrainShare = 0.25;  // of VDD
constexpr double kThresholdLow = 0.01;     // of Ion, with |Vds| from VDD / 2 up
constexpr double kThresholdHigh = 0.1;

// The relative errors that the fit aims for in those regions.
struct FitTargets {
    double deepLinear = 0.005;
    double nearThreshold = 0.03;
};

bool deepLinear(const IvPoint& point, double vdd);
bool nearThreshold(const IvPoint& point, double vdd);

struct LawFit {
    CurrentLaw law;
    double rmsRatio = 0.0;    // over the fitted points, in units of the bound
    double worstRatio = 0.0;
    double targetRatio = 0.0; // worst over the targets of FitTargets, where they are tighter
    double plainRatio = 0.0;  // worst over the bound before the targets were taken up
    int iterations = 0;
    int points = 0;
    double cpuSeconds = 0.0;  // of the fitting thread
};

// Fits every law parameter to `points`. Each residual is the error in units of the playback bound,
// so it is relative above the Ion floor. A few reweighting rounds then lean the least-squares fit
// towards the worst points. The stack terms are freed after the others, from the best law without
// them, so a kind they do not help keeps that law. Last, the residuals of the deep-linear and
// near-threshold points are taken over `targets` instead, for as long as the worst point over the
// bound stays within the larger of 0.8 and that of the law before.
LawFit fitLaw(const std::vector<IvPoint>& points, double vdd, const FitTargets& targets = {});

}  // namespace ec::device
