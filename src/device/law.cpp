#include "device/law.h"

#include <algorithm>
#include <cmath>

namespace ec::device {

namespace {

// Below this overdrive the power law hands over to an exponential with the same slope.
constexpr double kModerateOverdrive = 0.1;

double overdriveCurrent(const CurrentLaw& law, double overdrive)
{
    if (overdrive >= kModerateOverdrive)
        return std::pow(overdrive, law.n);
    double joint = std::pow(kModerateOverdrive, law.n);
    return joint * std::exp(law.n / kModerateOverdrive * (overdrive - kModerateOverdrive));
}

double overdriveSaturation(const CurrentLaw& law, double overdrive)
{
    double clipped = std::max(overdrive, kModerateOverdrive);
    return law.k * std::pow(clipped, law.m);
}

}  // namespace

double CurrentLaw::threshold(const Geometry&, double vds) const
{
    return vth - sigma * vds;
}

double CurrentLaw::saturationVoltage(const Geometry& geometry, double vgs) const
{
    return overdriveSaturation(*this, vgs - threshold(geometry, 0.0));
}

double CurrentLaw::current(const Geometry& geometry, double vgs, double vds) const
{
    double fingerWidth = geometry.width / geometry.fingers;
    double width = (fingerWidth - dw) * geometry.fingers;
    double length = geometry.length - dl;
    double overdrive = vgs - threshold(geometry, vds);
    double saturated = b * width / length * overdriveCurrent(*this, overdrive);
    double vdsat = overdriveSaturation(*this, overdrive);
    if (vds >= vdsat)
        return saturated * (1.0 + lambda * (vds - vdsat));
    double ratio = vds / vdsat;
    return saturated * (2.0 - ratio) * ratio;
}

}  // namespace ec::device
