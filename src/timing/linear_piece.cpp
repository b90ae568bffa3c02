#include "timing/linear_piece.h"

#include <algorithm>
#include <array>
#include <cmath>

namespace ec::timing::detail {

void phiFunctions(double z, double phi[6])
{
    // Near 0 the closed forms cancel, so phi6 comes from its series and the others from
    // phi_k = z phi_(k+1) + 1/k!, which loses nothing for |z| < 1.
    if (std::abs(z) < 1.0) {
        static const auto inverseFactorial = [] {
            std::array<double, 25> table{};
            table[0] = 1.0;
            for (size_t i = 1; i < table.size(); ++i)
                table[i] = table[i - 1] / static_cast<double>(i);
            return table;
        }();
        constexpr int terms = 17;
        double series = 0.0;
        for (int j = terms - 1; j >= 0; --j)
            series = series * z + inverseFactorial[j + 6];
        phi[5] = series;
        for (int k = 4; k >= 0; --k)
            phi[k] = z * phi[k + 1] + inverseFactorial[k + 1];
        return;
    }
    double e = std::exp(z);
    double inverse = 1.0 / z;
    phi[0] = (e - 1.0) * inverse;
    phi[1] = (phi[0] - 1.0) * inverse;
    phi[2] = (phi[1] - 0.5) * inverse;
    phi[3] = (phi[2] - 1.0 / 6.0) * inverse;
    phi[4] = (phi[3] - 1.0 / 24.0) * inverse;
    phi[5] = (phi[4] - 1.0 / 120.0) * inverse;
}

LinearPiece LinearPiece::scalar(double conductance, double capacitance, double slope)
{
    LinearPiece piece;
    piece.scalar_ = true;
    piece.capacitance_ = capacitance;
    piece.a11_ = -conductance / capacitance;
    piece.lambda1_ = piece.lambda2_ = piece.a11_;
    piece.slope1_ = piece.slope2_ = slope;
    return piece;
}

LinearPiece LinearPiece::pi(double conductance, double capacitance, double r, double c2, double slope1,
                            double slope2)
{
    LinearPiece piece;
    piece.scalar_ = false;
    piece.capacitance_ = capacitance;
    piece.a11_ = -(conductance + 1.0 / r) / capacitance;
    piece.a12_ = 1.0 / (r * capacitance);
    piece.a21_ = 1.0 / (r * c2);
    piece.a22_ = -1.0 / (r * c2);

    // A is a positive diagonal times a symmetric matrix, so both eigenvalues are real.
    double half = 0.5 * (piece.a11_ + piece.a22_);
    double gap = 0.5 * (piece.a11_ - piece.a22_);
    double root = std::sqrt(std::max(0.0, gap * gap + piece.a12_ * piece.a21_));
    double determinant = piece.a11_ * piece.a22_ - piece.a12_ * piece.a21_;
    piece.lambda1_ = half + (half >= 0.0 ? root : -root);
    piece.lambda2_ = piece.lambda1_ != 0.0 ? determinant / piece.lambda1_ : 0.0;

    piece.slope1_ = slope1;
    piece.slope2_ = slope2;
    return piece;
}

// The change is tau phi1(M) x'(0) + tau^2 phi2(M) b1 + 2 tau^3 phi3(M) b2 + 6 tau^4 phi4(M) b3 with
// M = A tau, and its integral over [0, tau] raises every phi by one order and tau by one power.
LinearPiece::Basis LinearPiece::basis(double offset) const
{
    Basis result;
    result.offset = offset;
    if (offset == 0.0)
        return result;
    const double tau = offset;
    const double mu1 = lambda1_ * tau;
    double phiA[6];
    phiFunctions(mu1, phiA);
    const double tau2 = tau * tau, tau3 = tau2 * tau, tau4 = tau3 * tau;
    if (scalar_) {
        result.start1 = result.start2 = tau * phiA[0] * slope1_;
        result.linear1 = result.linear2 = tau2 * phiA[1];
        result.quadratic1 = result.quadratic2 = 2.0 * tau3 * phiA[2];
        result.cubic1 = result.cubic2 = 6.0 * tau4 * phiA[3];
        result.startIntegral = tau2 * phiA[1] * slope1_;
        result.linearIntegral = tau3 * phiA[2];
        result.quadraticIntegral = 2.0 * tau4 * phiA[3];
        result.cubicIntegral = 6.0 * tau4 * tau * phiA[4];
        return result;
    }

    // f(M) v = f(mu1) v + f[mu1, mu2] (M - mu1) v for the 2x2 M = A offset
    const double mu2 = lambda2_ * tau;
    double divided[5];
    double difference = mu1 - mu2;
    if (std::abs(difference) > 1e-6) {
        double phiB[6];
        phiFunctions(mu2, phiB);
        for (int k = 0; k < 5; ++k)
            divided[k] = (phiA[k] - phiB[k]) / difference;
    } else {
        // phi_k' = phi_k - k phi_(k+1), at the midpoint
        double phiM[6];
        phiFunctions(0.5 * (mu1 + mu2), phiM);
        for (int k = 0; k < 5; ++k)
            divided[k] = phiM[k] - (k + 1) * phiM[k + 1];
    }

    auto apply = [&](int k, double x1, double x2, double scale, double& y1, double& y2) {
        double m1 = tau * (a11_ * x1 + a12_ * x2) - mu1 * x1;
        double m2 = tau * (a21_ * x1 + a22_ * x2) - mu1 * x2;
        y1 = scale * (phiA[k] * x1 + divided[k] * m1);
        y2 = scale * (phiA[k] * x2 + divided[k] * m2);
    };
    double unused;
    apply(0, slope1_, slope2_, tau, result.start1, result.start2);
    apply(1, 1.0, 0.0, tau2, result.linear1, result.linear2);
    apply(2, 1.0, 0.0, 2.0 * tau3, result.quadratic1, result.quadratic2);
    apply(3, 1.0, 0.0, 6.0 * tau4, result.cubic1, result.cubic2);
    apply(1, slope1_, slope2_, tau2, result.startIntegral, unused);
    apply(2, 1.0, 0.0, tau3, result.linearIntegral, unused);
    apply(3, 1.0, 0.0, 2.0 * tau4, result.quadraticIntegral, unused);
    apply(4, 1.0, 0.0, 6.0 * tau4 * tau, result.cubicIntegral, unused);
    return result;
}

std::pair<double, double> LinearPiece::slope(const Basis& basis) const
{
    auto change = at(basis);
    double forcing = linear_ + (quadratic_ + cubic_ * basis.offset) * basis.offset;
    if (scalar_) {
        double value = slope1_ + a11_ * change.first + forcing * basis.offset;
        return {value, value};
    }
    return {slope1_ + a11_ * change.first + a12_ * change.second + forcing * basis.offset,
            slope2_ + a21_ * change.first + a22_ * change.second};
}

}  // namespace ec::timing::detail
