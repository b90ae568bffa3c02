#include "timing/linear_piece.h"

#include <algorithm>
#include <array>
#include <cmath>

namespace ec::timing::detail {

void phiFunctions(double z, double& phi1, double& phi2, double& phi3)
{
    // Series near 0, where the closed forms cancel
    if (std::abs(z) < 0.5) {
        static const auto inverseFactorial = [] {
            std::array<double, 18> table{};
            table[0] = 1.0;
            for (size_t i = 1; i < table.size(); ++i)
                table[i] = table[i - 1] / static_cast<double>(i);
            return table;
        }();
        constexpr int terms = 13;
        phi1 = phi2 = phi3 = 0.0;
        for (int j = terms - 1; j >= 0; --j) {
            phi1 = phi1 * z + inverseFactorial[j + 1];
            phi2 = phi2 * z + inverseFactorial[j + 2];
            phi3 = phi3 * z + inverseFactorial[j + 3];
        }
        return;
    }
    double e = std::exp(z);
    phi1 = (e - 1.0) / z;
    phi2 = (phi1 - 1.0) / z;
    phi3 = (phi2 - 0.5) / z;
}

LinearPiece LinearPiece::scalar(double conductance, double capacitance, double slope,
                                double timeSlope)
{
    LinearPiece piece;
    piece.scalar_ = true;
    piece.a11_ = -conductance / capacitance;
    piece.lambda1_ = piece.lambda2_ = piece.a11_;
    piece.slope1_ = piece.slope2_ = slope;
    piece.forcing_ = timeSlope / capacitance;
    return piece;
}

LinearPiece LinearPiece::pi(double conductance, double capacitance, double r, double c2,
                            double slope1, double slope2, double timeSlope)
{
    LinearPiece piece;
    piece.scalar_ = false;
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
    piece.forcing_ = timeSlope / capacitance;
    return piece;
}

std::pair<double, double> LinearPiece::at(double offset) const
{
    if (offset == 0.0)
        return {0.0, 0.0};
    double mu1 = lambda1_ * offset;
    double mu2 = lambda2_ * offset;
    double p1a, p2a, p3a;
    phiFunctions(mu1, p1a, p2a, p3a);
    if (scalar_) {
        double change = offset * p1a * slope1_ + offset * offset * p2a * forcing_;
        return {change, change};
    }

    // f(M) v = f(mu1) v + f[mu1, mu2] (M - mu1) v for the 2x2 M = A offset
    double divided1, divided2;
    double difference = mu1 - mu2;
    if (std::abs(difference) > 1e-6) {
        double p1b, p2b, p3b;
        phiFunctions(mu2, p1b, p2b, p3b);
        divided1 = (p1a - p1b) / difference;
        divided2 = (p2a - p2b) / difference;
    } else {
        // phi_k' = phi_k - k phi_(k+1), at the midpoint
        double p1m, p2m, p3m;
        phiFunctions(0.5 * (mu1 + mu2), p1m, p2m, p3m);
        divided1 = p1m - p2m;
        divided2 = p2m - 2.0 * p3m;
    }

    auto apply = [&](double f, double divided, double x1, double x2, double& y1, double& y2) {
        double m1 = offset * (a11_ * x1 + a12_ * x2) - mu1 * x1;
        double m2 = offset * (a21_ * x1 + a22_ * x2) - mu1 * x2;
        y1 = f * x1 + divided * m1;
        y2 = f * x2 + divided * m2;
    };
    double s1, s2, f1, f2;
    apply(p1a, divided1, slope1_, slope2_, s1, s2);
    apply(p2a, divided2, forcing_, 0.0, f1, f2);
    return {offset * s1 + offset * offset * f1, offset * s2 + offset * offset * f2};
}

}  // namespace ec::timing::detail
