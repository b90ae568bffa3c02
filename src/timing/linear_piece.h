#pragma once

#include <utility>

namespace ec::timing::detail {

// Exact solution of x' = A x + b0 + b1 t over one piece, as the change of x from its start.
// A is the node matrix of C1 (with the linearised device conductance), R and C2; b0 enters
// through the slopes at the start. A lumped node is the scalar case.
class LinearPiece {
public:
    static LinearPiece scalar(double conductance, double capacitance, double slope, double timeSlope);
    static LinearPiece pi(double conductance, double capacitance, double r, double c2, double slope1,
                          double slope2, double timeSlope);

    // Current slope of the linearised device pair in A/s.
    void setTimeSlope(double timeSlope, double capacitance) { forcing_ = timeSlope / capacitance; }

    // Change of (v1, v2) after `offset` seconds; v2 follows v1 in the scalar case.
    std::pair<double, double> at(double offset) const;

    double eigenvalue(int index) const { return index == 0 ? lambda1_ : lambda2_; }

private:
    bool scalar_ = true;
    double a11_ = 0.0, a12_ = 0.0, a21_ = 0.0, a22_ = 0.0;
    double lambda1_ = 0.0, lambda2_ = 0.0;
    double slope1_ = 0.0, slope2_ = 0.0;  // x'(0)
    double forcing_ = 0.0;                // b1, first component only
};

// phi_k(z) = sum z^j / (j + k)!, for k = 1, 2, 3.
void phiFunctions(double z, double& phi1, double& phi2, double& phi3);

}  // namespace ec::timing::detail
