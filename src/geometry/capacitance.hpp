#pragma once

#include <Eigen/Dense>

namespace bnc::geometry {

inline constexpr double vacuum_permittivity_af_per_um = 8.8541878128;

// per unit length in aF/um. ground(i) is the capacitance of trace i to the ground plane
// and coupling(i, j) the capacitance between traces i and j, as in the thesis on
// interconnect capacitance, Eq. (2.1). maxwell holds the charges of unit excitations.
struct Capacitance {
    Eigen::MatrixXd maxwell;
    Eigen::VectorXd ground;
    Eigen::MatrixXd coupling;

    int size() const { return static_cast<int>(maxwell.rows()); }
};

Capacitance from_maxwell(const Eigen::MatrixXd& maxwell);

// largest relative change of any ground or coupling capacitance
double largest_relative_change(const Capacitance& before, const Capacitance& after);

}
