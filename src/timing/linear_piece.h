#pragma once

#include <utility>

namespace ec::timing::detail {

// Exact solution of x' = A x + b0 + b1 t + b2 t^2 + b3 t^3 over one piece, as the change of x from its start.
// A is the node matrix of C1 (with the linearised device conductance), R and C2; b0 enters
// through the slopes at the start, and b1, b2 act on node 1 only. A lumped node is the scalar case.
class LinearPiece {
public:
    static LinearPiece scalar(double conductance, double capacitance, double slope);
    static LinearPiece pi(double conductance, double capacitance, double r, double c2, double slope1,
                          double slope2);

    // The change at one offset splits into a part fixed by the start slopes and parts linear in
    // the two forcing terms, so the forcing can change without a new matrix function.
    struct Basis {
        double offset = 0.0;
        double start1 = 0.0, start2 = 0.0;          // from x'(0)
        double linear1 = 0.0, linear2 = 0.0;        // per unit of b1
        double quadratic1 = 0.0, quadratic2 = 0.0;  // per unit of b2
        double cubic1 = 0.0, cubic2 = 0.0;          // per unit of b3
        // integral of the node 1 change from 0 to the offset, split the same way
        double startIntegral = 0.0, linearIntegral = 0.0, quadraticIntegral = 0.0, cubicIntegral = 0.0;
    };
    Basis basis(double offset) const;

    // Current of the linearised device pair growing as linear t + quadratic t^2 + cubic t^3, in
    // A/s, A/s^2 and A/s^3.
    void setForcing(double linear, double quadratic, double cubic = 0.0)
    {
        linear_ = linear / capacitance_;
        quadratic_ = quadratic / capacitance_;
        cubic_ = cubic / capacitance_;
    }

    // Change of (v1, v2) after `offset` seconds; v2 follows v1 in the scalar case.
    std::pair<double, double> at(double offset) const { return at(basis(offset)); }
    std::pair<double, double> at(const Basis& basis) const
    {
        return {basis.start1 + linear_ * basis.linear1 + quadratic_ * basis.quadratic1 + cubic_ * basis.cubic1,
                basis.start2 + linear_ * basis.linear2 + quadratic_ * basis.quadratic2 + cubic_ * basis.cubic2};
    }
    // Slopes of (v1, v2) at the basis offset, in V/s.
    std::pair<double, double> slope(const Basis& basis) const;

    // Integral of the node 1 change over the basis offset, in V s.
    double integral(const Basis& basis) const
    {
        return basis.startIntegral + linear_ * basis.linearIntegral + quadratic_ * basis.quadraticIntegral +
               cubic_ * basis.cubicIntegral;
    }

    double eigenvalue(int index) const { return index == 0 ? lambda1_ : lambda2_; }

private:
    bool scalar_ = true;
    double capacitance_ = 1.0;
    double a11_ = 0.0, a12_ = 0.0, a21_ = 0.0, a22_ = 0.0;
    double lambda1_ = 0.0, lambda2_ = 0.0;
    double slope1_ = 0.0, slope2_ = 0.0;  // x'(0)
    double linear_ = 0.0;                 // b1, first component only
    double quadratic_ = 0.0;              // b2, first component only
    double cubic_ = 0.0;                  // b3, first component only
};

// phi_k(z) = sum z^j / (j + k)!, for k = 1 to 6.
void phiFunctions(double z, double phi[6]);

}  // namespace ec::timing::detail
