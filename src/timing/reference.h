#pragma once

#include "timing/waveform.h"

namespace ec::timing {

// Fixed-step RK4 integration of the same reduced stage equations that solveStage solves in
// closed form. It checks the closed-form algebra, not the physics, and is meant for tests.
// Every step is kept as a waveform point; regions are left empty.
StageResponse integrateStage(const cell::SwitchingPair& pair, Edge outputEdge, const Pwl& input,
                             const PiLoad& load, const Factors& factors, double step,
                             double duration);

}  // namespace ec::timing
