#include "timing/reference.h"

#include "core/error.h"
#include "timing/stage_equations.h"

#include <cmath>

namespace ec::timing {

StageResponse integrateStage(const cell::SwitchingPair& pair, Edge outputEdge, const Pwl& input,
                             const PiLoad& load, const Factors& factors, double step,
                             double duration)
{
    if (!(step > 0.0) || !(duration > 0.0) || !std::isfinite(step) || !std::isfinite(duration))
        throw Error("reference: step and duration must be positive");
    auto steps = static_cast<long>(std::ceil(duration / step));
    if (steps > 50000000)
        throw Error("reference: too many steps");

    detail::StageEquations eq = detail::makeEquations(pair, outputEdge, input, load, factors);
    const bool lumped = eq.lumped();

    struct State {
        double v1, v2;
        detail::InnerState inner;
    };
    auto derivative = [&](double time, const State& x, double inputSlope) {
        double vin = eq.input.at(time);
        double current = eq.netCurrent(vin, x.v1, x.inner);
        detail::InnerState innerRate = eq.innerRates(vin, inputSlope, x.v1, x.inner).rate;
        double capacitance = lumped ? eq.lumpedCapacitance(x.v1, x.inner) : eq.nodeCapacitance(x.v1, x.inner);
        if (lumped) {
            double slope = (eq.miller * inputSlope + current) / capacitance;
            return State{slope, slope, innerRate};
        }
        double resistorCurrent = (x.v1 - x.v2) / eq.r;
        return State{(eq.miller * inputSlope + current - resistorCurrent) / capacitance, resistorCurrent / eq.c2,
                     innerRate};
    };
    auto along = [](const State& x, double h, const State& slope) {
        return State{x.v1 + h * slope.v1, x.v2 + h * slope.v2,
                     {x.inner.opening + h * slope.inner.opening, x.inner.closing + h * slope.inner.closing,
                      x.inner.side + h * slope.inner.side}};
    };
    // The input slope is taken at each stage's own time, so a step that straddles an input
    // point sees both slopes.
    auto slopeAt = [&](double time) { return detail::slopeAfter(eq.input, time); };

    double time = eq.input.t.front();
    State x{eq.vdd + eq.initialJump(), 0.0, eq.initialInner()};
    x.v2 = lumped ? x.v1 : eq.vdd;

    StageResponse response;
    response.driving.t.reserve(static_cast<size_t>(steps) + 1);
    response.far.t.reserve(static_cast<size_t>(steps) + 1);
    auto record = [&]() {
        response.driving.t.push_back(time);
        response.driving.v.push_back(eq.frame(x.v1));
        response.far.t.push_back(time);
        response.far.v.push_back(eq.frame(x.v2));
    };
    record();

    double shortCircuit = eq.currents(eq.input.at(time), x.v1, x.inner).closing;
    for (long i = 0; i < steps; ++i) {
        double h = step;
        State k1 = derivative(time, x, slopeAt(time));
        State k2 = derivative(time + 0.5 * h, along(x, 0.5 * h, k1), slopeAt(time + 0.5 * h));
        State k3 = derivative(time + 0.5 * h, along(x, 0.5 * h, k2), slopeAt(time + 0.5 * h));
        State k4 = derivative(time + h, along(x, h, k3), slopeAt(time + h));
        State sum{k1.v1 + 2.0 * k2.v1 + 2.0 * k3.v1 + k4.v1, k1.v2 + 2.0 * k2.v2 + 2.0 * k3.v2 + k4.v2,
                  {k1.inner.opening + 2.0 * k2.inner.opening + 2.0 * k3.inner.opening + k4.inner.opening,
                   k1.inner.closing + 2.0 * k2.inner.closing + 2.0 * k3.inner.closing + k4.inner.closing,
                   k1.inner.side + 2.0 * k2.inner.side + 2.0 * k3.inner.side + k4.inner.side}};
        x = along(x, h / 6.0, sum);
        if (lumped)
            x.v2 = x.v1;
        time = eq.input.t.front() + static_cast<double>(i + 1) * h;
        record();

        double shortCircuitEnd = eq.currents(eq.input.at(time), x.v1, x.inner).closing;
        response.shortCircuitCharge += 0.5 * (shortCircuit + shortCircuitEnd) * h;
        shortCircuit = shortCircuitEnd;
    }
    return response;
}

}  // namespace ec::timing
