#pragma once

#include <Eigen/Dense>

#include "geometry/capacitance.hpp"

namespace bnc::mom {

// conductor potentials, one column per excitation: the even mode first, then the odd
// modes of the thesis on interconnect capacitance, Section 2.3. Two conductors take
// (+1, -1), since the general rule would repeat the even mode.
Eigen::MatrixXd even_odd_patterns(int conductors);

// ground and coupling capacitance from the conductor charges of each pattern
geometry::Capacitance from_even_odd(const Eigen::MatrixXd& charges);

// unit excitations: column k is conductor k at 1 V, the others at 0
Eigen::MatrixXd unit_patterns(int conductors);

}
