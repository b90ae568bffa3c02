#include "device/law.h"

#include "core/text.h"

#include <algorithm>
#include <cmath>

namespace ec::device {

namespace {

double lengthFactor(const Geometry& geometry)
{
    return 1.0 - kReferenceLength / geometry.length;
}

double widthFactor(const Geometry& geometry)
{
    return kReferenceWidth * geometry.fingers / geometry.width - 1.0;
}

}  // namespace

double CurrentLaw::effectiveOverdrive(double overdrive) const
{
    return std::max(overdrive, 0.0) + moderateWidth * std::log1p(std::exp(-std::fabs(overdrive) / moderateWidth));
}

double CurrentLaw::exponent(const Geometry& geometry) const
{
    return n + nLength * lengthFactor(geometry);
}

double CurrentLaw::widthLoss(const Geometry& geometry) const
{
    return dw + dwLength * lengthFactor(geometry);
}

double CurrentLaw::outputSlope(const Geometry& geometry) const
{
    return lambda + lambdaLength * lengthFactor(geometry);
}

double CurrentLaw::lateralAt(const Geometry& geometry) const
{
    return thetaLateral + thetaLateralLength * lengthFactor(geometry);
}

double CurrentLaw::sigmaAt(const Geometry& geometry) const
{
    return sigma + sigmaLength * lengthFactor(geometry) + sigmaWidth * widthFactor(geometry);
}

double CurrentLaw::threshold(const Geometry& geometry, double vds) const
{
    return vth + vthLength * lengthFactor(geometry) + vthWidth * widthFactor(geometry) - (sigmaAt(geometry) + sigmaDrain * vds) * vds;
}

double CurrentLaw::saturationVoltage(const Geometry& geometry, double vgs) const
{
    return at(geometry).saturationVoltage(vgs);
}

double CurrentLaw::current(const Geometry& geometry, double vgs, double vds) const
{
    return at(geometry).current(vgs, vds);
}

SizedLaw CurrentLaw::at(const Geometry& geometry) const
{
    double fingerWidth = geometry.width / geometry.fingers;
    double width = (fingerWidth - widthLoss(geometry)) * geometry.fingers;
    SizedLaw sized;
    sized.thresholdZero = vth + vthLength * lengthFactor(geometry) + vthWidth * widthFactor(geometry);
    sized.sigma = sigmaAt(geometry);
    sized.sigmaDrain = sigmaDrain;
    sized.scale = b * width / (geometry.length - dl);
    sized.exponent = exponent(geometry);
    sized.outputSlope = outputSlope(geometry);
    sized.k = k;
    sized.inverseK = 1.0 / k;
    sized.m = m;
    sized.kappa = kappa;
    sized.theta = theta;
    sized.thetaLateral = lateralAt(geometry);
    sized.shape = shape;
    sized.inverseShape = 1.0 / shape;
    sized.moderateWidth = moderateWidth;
    sized.inverseWidth = 1.0 / moderateWidth;
    return sized;
}

namespace {

// Terms of one evaluation at Vds > 0, shared by the current and both kinds of slopes
struct Terms {
    double overdrive, decay, soft, effective, logEffective, bending, logRatio, power, bend, drain, transition,
        degradation, id;
};

Terms evaluate(const SizedLaw& law, double vgs, double vds)
{
    Terms t;
    t.overdrive = vgs - law.threshold(vds);
    t.decay = std::exp(-std::fabs(t.overdrive) * law.inverseWidth);
    t.soft = std::log1p(t.decay);
    t.effective = std::max(t.overdrive, 0.0) + law.moderateWidth * t.soft;
    t.logEffective = std::log(t.effective);

    // Every power goes through the one log of Veff, because pow costs about an exp and a log.
    // log(1 + r^shape) stands in for the slower log1p. Its error at a small r^shape is absolute in
    // the exponent, so it stays a rounding error of Id.
    t.bending = 1.0 + law.kappa * t.effective;
    t.logRatio = std::log(vds * t.bending * law.inverseK) - law.m * t.logEffective;
    t.power = std::exp(law.shape * t.logRatio);
    t.bend = std::log(1.0 + t.power);
    t.transition = std::exp(t.logRatio - law.inverseShape * t.bend);
    t.drain = 1.0 + law.outputSlope * vds;
    t.degradation = 1.0 + (law.theta - law.thetaLateral) * t.effective + law.thetaLateral * t.effective * t.transition;
    t.id = law.scale * t.drain / t.degradation * std::exp(law.exponent * t.logEffective) * t.transition;
    return t;
}

// Share of the slope of log Id against log transition that the lateral term takes back
double lateralShare(const SizedLaw& law, const Terms& t)
{
    return law.thetaLateral * t.effective * t.transition / t.degradation;
}

// d(log Id)/d(Veff) at fixed Vds, where `ratio` is the slope of log Id against log r
double perEffective(const SizedLaw& law, const Terms& t, double ratio)
{
    double bendingSlope = law.theta - law.thetaLateral * (1.0 - t.transition);
    return law.exponent / t.effective - bendingSlope / t.degradation + ratio * (law.kappa / t.bending - law.m / t.effective);
}

double softSlope(const Terms& t)
{
    return (t.overdrive >= 0.0 ? 1.0 : t.decay) / (1.0 + t.decay);
}

}  // namespace

double SizedLaw::current(double vgs, double vds) const
{
    if (vds == 0.0)
        return 0.0;
    return evaluate(*this, vgs, vds).id;
}

double SizedLaw::current(double vgs, double vds, double& slopeGate, double& slopeDrain) const
{
    if (vds == 0.0) {
        // the limit of Id / Vds
        double overdrive = vgs - thresholdZero;
        double effective = std::max(overdrive, 0.0) + moderateWidth * std::log1p(std::exp(-std::fabs(overdrive) * inverseWidth));
        slopeGate = 0.0;
        slopeDrain = scale / (1.0 + (theta - thetaLateral) * effective) * std::exp((exponent - m) * std::log(effective)) *
                     (1.0 + kappa * effective) * inverseK;
        return 0.0;
    }
    Terms t = evaluate(*this, vgs, vds);
    double ratio = (1.0 - lateralShare(*this, t)) / (1.0 + t.power);
    double perOverdrive = perEffective(*this, t, ratio) * softSlope(t);
    double perDrain = outputSlope / t.drain + ratio / vds;
    slopeGate = t.id * perOverdrive;
    slopeDrain = t.id * (perDrain + perOverdrive * (sigma + 2.0 * sigmaDrain * vds));
    return t.id;
}

double SizedLaw::current(double vgs, double vds, SizedSlopes& slopes) const
{
    slopes = SizedSlopes();
    if (vds == 0.0)
        return 0.0;
    Terms t = evaluate(*this, vgs, vds);
    double id = t.id;
    double linear = 1.0 / (1.0 + t.power);
    double kept = 1.0 - lateralShare(*this, t);
    double ratio = kept * linear;
    double perVeff = perEffective(*this, t, ratio);
    double perOverdrive = perVeff * softSlope(t);
    slopes.thresholdZero = -id * perOverdrive;
    slopes.sigma = id * perOverdrive * vds;
    slopes.sigmaDrain = id * perOverdrive * vds * vds;
    slopes.scale = id / scale;
    slopes.exponent = id * t.logEffective;
    slopes.outputSlope = id * vds / t.drain;
    slopes.k = -id * ratio * inverseK;
    slopes.m = -id * ratio * t.logEffective;
    slopes.kappa = id * ratio * t.effective / t.bending;
    slopes.theta = -id * t.effective / t.degradation;
    slopes.thetaLateral = id * t.effective * (1.0 - t.transition) / t.degradation;
    slopes.shape = id * kept * inverseShape * (inverseShape * t.bend - t.logRatio * t.power * linear);
    slopes.moderateWidth = id * perVeff * (t.soft + t.decay / (1.0 + t.decay) * std::fabs(t.overdrive) * inverseWidth);
    return id;
}

double SizedLaw::saturationVoltage(double vgs) const
{
    // Vdsat and the DIBL threshold depend on each other. Newton steps on v = Vdsat(Vgs - Vth(v))
    // from v = 0 shrink to about 1e-3 and then 1e-8 of v for the fitted laws, and as the
    // convergence is quadratic the error left after a step below 1e-8 of v is near 1e-16.
    constexpr int kPasses = 16;
    double vdsat = 0.0;
    for (int pass = 0; pass < kPasses; ++pass) {
        double overdrive = vgs - threshold(vdsat);
        double decay = std::exp(-std::fabs(overdrive) * inverseWidth);
        double effective = std::max(overdrive, 0.0) + moderateWidth * std::log1p(decay);
        double softSlope = (overdrive >= 0.0 ? 1.0 : decay) / (1.0 + decay);
        double bending = 1.0 + kappa * effective;
        double target = k * std::exp(m * std::log(effective)) / bending;
        double slope = target * (m / effective - kappa / bending) * softSlope * (sigma + 2.0 * sigmaDrain * vdsat);
        double step = (target - vdsat) / (1.0 - slope);
        vdsat += step;
        if (std::fabs(step) <= 1e-8 * vdsat)
            break;
    }
    return vdsat;
}

std::string behaviouralSource(const CurrentLaw& law, const Geometry& geometry, const std::string& tag,
                              const std::string& drain, const std::string& source,
                              const std::string& vgs, const std::string& vds)
{
    auto number = [](double value) {
        return value < 0.0 ? "(" + formatNumber(value) + ")" : formatNumber(value);
    };
    SizedLaw sized = law.at(geometry);
    std::string overdrive = tag + "_ov";
    std::string effective = tag + "_eff";
    std::string ratio = tag + "_r";
    std::string positive = "max(" + vds + ",0)";
    std::string floored = "max(v(" + effective + ")," + formatNumber(kBehaviouralFloor) + ")";
    std::string width = number(sized.moderateWidth);

    std::string text;
    text += "b" + overdrive + " " + overdrive + " 0 v=(" + vgs + ")-(" + number(sized.thresholdZero) + "-(" +
            number(sized.sigma) + "+" + number(sized.sigmaDrain) + "*" + positive + ")*" + positive + ")\n";
    text += "b" + effective + " " + effective + " 0 v=max(v(" + overdrive + "),0)+" + width + "*ln(1+exp(-abs(v(" +
            overdrive + "))/" + width + "))\n";
    text += "b" + ratio + " " + ratio + " 0 v=" + positive + "*(1+" + number(sized.kappa) + "*" + floored + ")/(" +
            number(sized.k) + "*pwr(" + floored + "," + number(sized.m) + "))\n";

    // r is never negative in a solution. The clip keeps 1 + r^shape at 1 or above during Newton steps.
    std::string linear = "max(v(" + ratio + "),0)";
    std::string transition = tag + "_t";
    text += "b" + transition + " " + transition + " 0 v=" + linear + "/pwr(1+pwr(" + linear + "," +
            number(sized.shape) + ")," + number(sized.inverseShape) + ")\n";
    text += "b" + tag + " " + drain + " " + source + " i=" + number(sized.scale) + "*pwr(" + floored + "," +
            number(sized.exponent) + ")/(1+(" + number(sized.theta - sized.thetaLateral) + "+" +
            number(sized.thetaLateral) + "*v(" + transition + "))*" + floored + ")*(1+" +
            number(sized.outputSlope) + "*" + positive + ")*v(" + transition + ")";
    return text;
}

double gateCapacitance(const CapacitanceModel& model, const Geometry& geometry)
{
    return model.gatePerArea * geometry.width * geometry.length + model.gatePerWidth * geometry.width;
}

double millerCapacitance(const CapacitanceModel& model, const Geometry& geometry)
{
    return model.overlapPerWidth * geometry.width + model.millerPerArea * geometry.width * geometry.length;
}

double junctionCapacitance(const CapacitanceModel& model, const Geometry& geometry, double area, double perimeter)
{
    return model.junctionPerArea * area + model.junctionPerPerimeter * perimeter +
           model.drainPerArea * geometry.width * geometry.length;
}

}  // namespace ec::device
