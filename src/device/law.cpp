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

double saturationAt(const CurrentLaw& law, double overdrive)
{
    double effective = law.effectiveOverdrive(overdrive);
    return law.k * std::pow(effective, law.m) / (1.0 + law.kappa * effective);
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
    // Vdsat and the DIBL threshold depend on each other; a few passes settle to well below 1 uV.
    double vdsat = saturationAt(*this, vgs - threshold(geometry, 0.0));
    for (int pass = 0; pass < 8; ++pass)
        vdsat = saturationAt(*this, vgs - threshold(geometry, vdsat));
    return vdsat;
}

double CurrentLaw::current(const Geometry& geometry, double vgs, double vds) const
{
    double fingerWidth = geometry.width / geometry.fingers;
    double width = (fingerWidth - widthLoss(geometry)) * geometry.fingers;
    double length = geometry.length - dl;
    double overdrive = vgs - threshold(geometry, vds);
    double effective = effectiveOverdrive(overdrive);
    double saturated = b * width / length * std::pow(effective, exponent(geometry)) / (1.0 + theta * effective);
    double ratio = vds / saturationAt(*this, overdrive);
    double transition = ratio / std::pow(1.0 + std::pow(ratio, shape), 1.0 / shape);
    return saturated * (1.0 + outputSlope(geometry) * vds) * transition;
}

std::string behaviouralExpression(const CurrentLaw& law, const Geometry& geometry,
                                  const std::string& vgs, const std::string& vds)
{
    auto number = [](double value) {
        return value < 0.0 ? "(" + formatNumber(value) + ")" : formatNumber(value);
    };
    double fingerWidth = geometry.width / geometry.fingers;
    double scale = law.b * (fingerWidth - law.widthLoss(geometry)) * geometry.fingers / (geometry.length - law.dl);
    std::string drain = "max(" + vds + ",0)";
    std::string overdrive = "((" + vgs + ")-(" + number(law.threshold(geometry, 0.0)) + "-" +
                            "(" + number(law.sigmaAt(geometry)) + "+" + number(law.sigmaDrain) + "*" + drain + ")*" + drain + "))";
    std::string width = number(law.moderateWidth);
    std::string effective = "(max(" + overdrive + ",0)+" + width + "*ln(1+exp(-abs(" + overdrive + ")/" + width + ")))";
    std::string vdsat = "(" + number(law.k) + "*pwr(" + effective + "," + number(law.m) + ")/(1+" + number(law.kappa) +
                        "*" + effective + "))";
    std::string ratio = "(" + drain + "/" + vdsat + ")";
    return number(scale) + "*pwr(" + effective + "," + number(law.exponent(geometry)) + ")/(1+" + number(law.theta) +
           "*" + effective + ")*(1+" + number(law.outputSlope(geometry)) + "*" + drain + ")*" + ratio + "/pwr(1+pwr(" +
           ratio + "," + number(law.shape) + ")," + number(1.0 / law.shape) + ")";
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
