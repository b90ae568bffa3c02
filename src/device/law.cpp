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

double CurrentLaw::seriesAt(const Geometry& geometry) const
{
    return series * std::exp(seriesLength * lengthFactor(geometry) + seriesWidth * widthFactor(geometry));
}

double CurrentLaw::ceilingAt(const Geometry& geometry) const
{
    return ceilingInverse * std::exp(ceilingLength * lengthFactor(geometry));
}

double CurrentLaw::threshold(const Geometry& geometry, double vds) const
{
    double seen = vds;
    if (shield > 0.0 && vds > 0.0)
        seen = vds / std::pow(1.0 + std::pow(shield * vds, shape), 1.0 / shape);
    return vth + vthLength * lengthFactor(geometry) + vthWidth * widthFactor(geometry) - (sigmaAt(geometry) + sigmaDrain * seen) * seen;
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
    sized.series = seriesAt(geometry);
    sized.ceilingInverse = ceilingAt(geometry);
    sized.ceilingSlope = ceilingSlope;
    sized.ceilingSharpness = ceilingSharpness;
    sized.shield = shield;
    return sized;
}

double SizedLaw::shieldedDrain(double vds) const
{
    if (shield == 0.0 || vds <= 0.0)
        return vds;
    return vds * std::exp(-inverseShape * std::log(1.0 + std::exp(shape * std::log(shield * vds))));
}

namespace {

// Terms of one evaluation at Vds > 0, shared by the current and both kinds of slopes
struct Terms {
    double seen, shieldPower, seenSlope, overdrive, decay, soft, effective, logEffective, bending, power, bend, drain,
        transition, degradation, id;
    double logRatio;
    double powered;         // Veff^n
    double saturated;       // Veff^n / (1 + theta Veff), the saturation current over the scale
    double vdsat;           // K Veff^m / (1 + kappa Veff)
    double resistive;       // series Veff^n / (1 + theta Veff)
    double ceiling;         // ceilingInverse / (1 + ceilingSlope Vds)
    double ceilingPower;    // (ceiling saturated)^sharpness
    double ceilingShare;    // ceilingPower / (1 + ceilingPower)
    double share;           // (1 + ceilingPower)^(-1/sharpness)
};

// The drain voltage that DIBL and lambda see, and its slope by Vds
void shieldTerms(const SizedLaw& law, double vds, Terms& t)
{
    t.seen = vds;
    t.shieldPower = 0.0;
    t.seenSlope = 1.0;
    if (law.shield == 0.0 || vds <= 0.0)
        return;
    t.shieldPower = std::exp(law.shape * std::log(law.shield * vds));
    t.seen = vds * std::exp(-law.inverseShape * std::log(1.0 + t.shieldPower));
    t.seenSlope = t.seen / (vds * (1.0 + t.shieldPower));
}

// Saturation voltage and the ceiling's share at the Veff of `t`
void saturationTerms(const SizedLaw& law, double vds, Terms& t)
{
    t.bending = 1.0 + law.kappa * t.effective;
    t.powered = std::exp(law.exponent * t.logEffective);
    t.saturated = t.powered / (1.0 + law.theta * t.effective);
    t.vdsat = law.k * std::exp(law.m * t.logEffective) / t.bending;
    t.resistive = law.series * t.saturated;
    t.ceiling = 0.0;
    t.ceilingPower = 0.0;
    t.ceilingShare = 0.0;
    t.share = 1.0;
    if (law.ceilingInverse > 0.0) {
        t.ceiling = law.ceilingInverse / (1.0 + law.ceilingSlope * vds);
        t.ceilingPower = std::exp(law.ceilingSharpness * std::log(t.ceiling * t.saturated));
        t.ceilingShare = t.ceilingPower / (1.0 + t.ceilingPower);
        t.share = std::exp(-std::log(1.0 + t.ceilingPower) / law.ceilingSharpness);
    }
}

Terms evaluate(const SizedLaw& law, double vgs, double vds)
{
    Terms t;
    shieldTerms(law, vds, t);
    t.overdrive = vgs - (law.thresholdZero - (law.sigma + law.sigmaDrain * t.seen) * t.seen);
    t.decay = std::exp(-std::fabs(t.overdrive) * law.inverseWidth);
    t.soft = std::log1p(t.decay);
    t.effective = std::max(t.overdrive, 0.0) + law.moderateWidth * t.soft;
    t.logEffective = std::log(t.effective);

    // Every power goes through the one log of Veff, because pow costs about an exp and a log.
    // log(1 + r^shape) stands in for the slower log1p. Its error at a small r^shape is absolute in
    // the exponent, so it stays a rounding error of Id.
    saturationTerms(law, vds, t);
    t.logRatio = std::log(vds / ((t.vdsat + t.resistive) * t.share));
    t.power = std::exp(law.shape * t.logRatio);
    t.bend = std::log(1.0 + t.power);
    t.transition = std::exp(t.logRatio - law.inverseShape * t.bend);
    t.drain = 1.0 + law.outputSlope * t.seen;
    t.degradation = 1.0 + (law.theta - law.thetaLateral) * t.effective + law.thetaLateral * t.effective * t.transition;
    t.id = law.scale * t.drain / t.degradation * t.powered * t.share * t.transition;
    return t;
}

// Share of the slope of log Id against log transition that the lateral term takes back
double lateralShare(const SizedLaw& law, const Terms& t)
{
    return law.thetaLateral * t.effective * t.transition / t.degradation;
}

// Share of the saturation voltage that the channel itself holds, the rest being the series term's
double channelShare(const Terms& t)
{
    return t.vdsat / (t.vdsat + t.resistive);
}

// d(log Id)/d(Veff) at fixed Vds, where `ratio` is the slope of log Id against log r
double perEffective(const SizedLaw& law, const Terms& t, double ratio)
{
    double channel = channelShare(t);
    double perSaturated = law.exponent / t.effective - law.theta / (1.0 + law.theta * t.effective);
    double perVdsat = law.m / t.effective - law.kappa / t.bending;
    double bendingSlope = law.theta - law.thetaLateral * (1.0 - t.transition);
    return law.exponent / t.effective - t.ceilingShare * perSaturated - bendingSlope / t.degradation -
           ratio * (channel * perVdsat + (1.0 - channel - t.ceilingShare) * perSaturated);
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
        // the limit of Id / Vds, where the ceiling's share cancels
        double overdrive = vgs - thresholdZero;
        double effective = std::max(overdrive, 0.0) + moderateWidth * std::log1p(std::exp(-std::fabs(overdrive) * inverseWidth));
        double power = std::exp(exponent * std::log(effective));
        double vdsat = k * std::exp(m * std::log(effective)) / (1.0 + kappa * effective);
        slopeGate = 0.0;
        slopeDrain = scale * power / ((1.0 + (theta - thetaLateral) * effective) *
                                      (vdsat + series * power / (1.0 + theta * effective)));
        return 0.0;
    }
    Terms t = evaluate(*this, vgs, vds);
    double ratio = (1.0 - lateralShare(*this, t)) / (1.0 + t.power);
    double perOverdrive = perEffective(*this, t, ratio) * softSlope(t);
    double perSeen = outputSlope / t.drain + perOverdrive * (sigma + 2.0 * sigmaDrain * t.seen);
    double perCeiling = t.ceilingShare * ceilingSlope / (1.0 + ceilingSlope * vds);
    slopeGate = t.id * perOverdrive;
    slopeDrain = t.id * (ratio / vds + (1.0 - ratio) * perCeiling + perSeen * t.seenSlope);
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
    double channel = channelShare(t);
    double perVeff = perEffective(*this, t, ratio);
    double perOverdrive = perVeff * softSlope(t);
    double perSeen = outputSlope / t.drain + perOverdrive * (sigma + 2.0 * sigmaDrain * t.seen);
    // the share enters Id and, through the saturation voltage, r
    double perShare = id * (1.0 - ratio);
    double perSaturated = t.ceilingShare + ratio * (1.0 - channel - t.ceilingShare);
    slopes.thresholdZero = -id * perOverdrive;
    slopes.sigma = id * perOverdrive * t.seen;
    slopes.sigmaDrain = id * perOverdrive * t.seen * t.seen;
    slopes.scale = id / scale;
    slopes.exponent = id * t.logEffective * (1.0 - perSaturated);
    slopes.outputSlope = id * t.seen / t.drain;
    slopes.k = -id * ratio * channel * inverseK;
    slopes.m = -id * ratio * channel * t.logEffective;
    slopes.kappa = id * ratio * channel * t.effective / t.bending;
    slopes.theta = id * t.effective * (perSaturated / (1.0 + theta * t.effective) - 1.0 / t.degradation);
    slopes.thetaLateral = id * t.effective * (1.0 - t.transition) / t.degradation;
    slopes.shape = id * kept * inverseShape * (inverseShape * t.bend - t.logRatio * t.power * linear);
    slopes.moderateWidth = id * perVeff * (t.soft + t.decay / (1.0 + t.decay) * std::fabs(t.overdrive) * inverseWidth);
    slopes.series = -id * ratio * t.saturated / (t.vdsat + t.resistive);
    if (shield > 0.0) {
        double logPower = std::log(t.shieldPower);
        double perShape = inverseShape * inverseShape *
                          (std::log(1.0 + t.shieldPower) - t.shieldPower * logPower / (1.0 + t.shieldPower));
        slopes.shape += id * perSeen * t.seen * perShape;
        slopes.shield = -id * perSeen * t.seen * t.shieldPower / (shield * (1.0 + t.shieldPower));
    }
    if (ceilingInverse > 0.0) {
        double logCeiling = std::log(t.ceiling * t.saturated);
        slopes.ceilingInverse = -perShare * t.ceilingShare / ceilingInverse;
        slopes.ceilingSlope = perShare * t.ceilingShare * vds / (1.0 + ceilingSlope * vds);
        slopes.ceilingSharpness = perShare * (std::log(1.0 + t.ceilingPower) / ceilingSharpness - t.ceilingShare * logCeiling) /
                                  ceilingSharpness;
    }
    return id;
}

double SizedLaw::saturationVoltage(double vgs) const
{
    // Vdsat and the DIBL threshold depend on each other. Newton steps on v = Vdsat(Vgs - Vth(v))
    // from v = 0 shrink to about 1e-3 and then 1e-8 of v for the fitted laws, and as the
    // convergence is quadratic the error left after a step below 1e-8 of v is near 1e-16.
    constexpr int kPasses = 16;
    double vdsat = 0.0;
    Terms t;
    for (int pass = 0; pass < kPasses; ++pass) {
        shieldTerms(*this, vdsat, t);
        t.overdrive = vgs - threshold(vdsat);
        t.decay = std::exp(-std::fabs(t.overdrive) * inverseWidth);
        t.effective = std::max(t.overdrive, 0.0) + moderateWidth * std::log1p(t.decay);
        t.logEffective = std::log(t.effective);
        saturationTerms(*this, vdsat, t);
        double target = (t.vdsat + t.resistive) * t.share;
        double channel = channelShare(t);
        double perSaturated = exponent / t.effective - theta / (1.0 + theta * t.effective);
        double perVdsat = m / t.effective - kappa / t.bending;
        double perEffective = channel * perVdsat + (1.0 - channel - t.ceilingShare) * perSaturated;
        double perDrain = perEffective * softSlope(t) * (sigma + 2.0 * sigmaDrain * t.seen) * t.seenSlope +
                          t.ceilingShare * ceilingSlope / (1.0 + ceilingSlope * vdsat);
        double step = (target - vdsat) / (1.0 - target * perDrain);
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

    // shielded drain voltage
    std::string seen = positive;
    if (sized.shield > 0.0) {
        std::string node = tag + "_vc";
        text += "b" + node + " " + node + " 0 v=" + positive + "/pwr(1+pwr(" + number(sized.shield) + "*" + positive +
                "," + number(sized.shape) + ")," + number(sized.inverseShape) + ")\n";
        seen = "v(" + node + ")";
    }

    text += "b" + overdrive + " " + overdrive + " 0 v=(" + vgs + ")-(" + number(sized.thresholdZero) + "-(" +
            number(sized.sigma) + "+" + number(sized.sigmaDrain) + "*" + seen + ")*" + seen + ")\n";
    text += "b" + effective + " " + effective + " 0 v=max(v(" + overdrive + "),0)+" + width + "*ln(1+exp(-abs(v(" +
            overdrive + "))/" + width + "))\n";

    // ceiling's share
    std::string saturated = "pwr(" + floored + "," + number(sized.exponent) + ")/(1+" + number(sized.theta) + "*" + floored + ")";
    std::string share;
    if (sized.ceilingInverse > 0.0) {
        std::string node = tag + "_share";
        text += "b" + node + " " + node + " 0 v=1/pwr(1+pwr(" + number(sized.ceilingInverse) + "/(1+" +
                number(sized.ceilingSlope) + "*" + positive + ")*" + saturated + "," + number(sized.ceilingSharpness) +
                ")," + number(1.0 / sized.ceilingSharpness) + ")\n";
        share = "v(" + node + ")";
    }

    std::string vdsat = number(sized.k) + "*pwr(" + floored + "," + number(sized.m) + ")/(1+" + number(sized.kappa) + "*" +
                        floored + ")";
    if (sized.series > 0.0)
        vdsat += "+" + number(sized.series) + "*" + saturated;
    if (!share.empty())
        vdsat = "(" + vdsat + ")*" + share;
    text += "b" + ratio + " " + ratio + " 0 v=" + positive + "/(" + vdsat + ")\n";

    // r is never negative in a solution. The clip keeps 1 + r^shape at 1 or above during Newton steps.
    std::string linear = "max(v(" + ratio + "),0)";
    std::string transition = tag + "_t";
    text += "b" + transition + " " + transition + " 0 v=" + linear + "/pwr(1+pwr(" + linear + "," +
            number(sized.shape) + ")," + number(sized.inverseShape) + ")\n";
    text += "b" + tag + " " + drain + " " + source + " i=" + number(sized.scale) + "*pwr(" + floored + "," +
            number(sized.exponent) + ")" + (share.empty() ? "" : "*" + share) + "/(1+(" +
            number(sized.theta - sized.thetaLateral) + "+" + number(sized.thetaLateral) + "*v(" + transition + "))*" +
            floored + ")*(1+" + number(sized.outputSlope) + "*" + seen + ")*v(" + transition + ")";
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
