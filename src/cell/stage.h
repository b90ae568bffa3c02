#pragma once

#include "device/law.h"

#include <string>

namespace ec::cell {

// The pair of equivalent devices that one arc switches, with the capacitances of its output node.
struct SwitchingPair {
    device::DeviceKind pullDownKind;
    device::Geometry pullDown;
    device::DeviceKind pullUpKind;
    device::Geometry pullUp;
    double outputCapacitance = 0.0;  // F, junctions, overlaps and driven gates on the output node
    double millerCapacitance = 0.0;  // F, drain-to-gate transcapacitance of the switching input's devices
    double vdd = 0.0;
};

}  // namespace ec::cell
