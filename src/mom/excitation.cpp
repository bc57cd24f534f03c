#include "mom/excitation.hpp"

#include <stdexcept>
#include <vector>

namespace bnc::mom {

namespace {

// coupling capacitances are numbered over the pairs i < j
struct Pairs {
    int conductors;
    int index(int i, int j) const
    {
        if (i > j)
            std::swap(i, j);
        return i * conductors - i * (i + 1) / 2 + (j - i - 1);
    }
    int count() const { return conductors * (conductors - 1) / 2; }
};

// the odd patterns raise two conductors to +1 and hold the rest at -1
std::vector<std::pair<int, int>> raised_pairs(int conductors)
{
    std::vector<std::pair<int, int>> pairs;
    if (conductors == 4) {
        for (int other = 1; other < 4; ++other)
            pairs.emplace_back(0, other);
        return pairs;
    }
    for (int i = 0; i < conductors; ++i)
        for (int j = i + 1; j < conductors; ++j)
            pairs.emplace_back(i, j);
    return pairs;
}

}

Eigen::MatrixXd even_odd_patterns(int conductors)
{
    if (conductors < 1)
        throw std::invalid_argument("even_odd_patterns: no conductor");

    if (conductors == 1)
        return Eigen::MatrixXd::Ones(1, 1);
    if (conductors == 2) {
        Eigen::MatrixXd patterns(2, 2);
        patterns << 1, 1, 1, -1;
        return patterns;
    }

    const auto pairs = raised_pairs(conductors);
    Eigen::MatrixXd patterns = -Eigen::MatrixXd::Ones(conductors, 1 + pairs.size());
    patterns.col(0).setOnes();
    for (std::size_t k = 0; k < pairs.size(); ++k) {
        patterns(pairs[k].first, k + 1) = 1;
        patterns(pairs[k].second, k + 1) = 1;
    }
    return patterns;
}

Eigen::MatrixXd unit_patterns(int conductors)
{
    return Eigen::MatrixXd::Identity(conductors, conductors);
}

geometry::Capacitance from_even_odd(const Eigen::MatrixXd& charges)
{
    const int n = static_cast<int>(charges.rows());
    if (charges.cols() != even_odd_patterns(n).cols())
        throw std::invalid_argument("from_even_odd: charges do not match the patterns");

    // even mode: each charge is the capacitance to ground
    const Eigen::VectorXd ground = charges.col(0);
    const Pairs pairs{n};

    std::vector<Eigen::VectorXd> rows;
    std::vector<double> values;
    auto equation = [&](const std::vector<std::pair<int, int>>& terms, double value) {
        Eigen::VectorXd row = Eigen::VectorXd::Zero(pairs.count());
        for (const auto& [i, j] : terms)
            row(pairs.index(i, j)) += 1;
        rows.push_back(row);
        values.push_back(value);
    };

    if (n == 2) {
        // Q1 = C11 + 2 C12 and Q2 = -C22 - 2 C12
        equation({{0, 1}}, 0.5 * (charges(0, 1) - ground(0)));
        equation({{0, 1}}, -0.5 * (charges(1, 1) + ground(1)));
    } else if (n == 4) {
        // each odd mode gives one equation per raised conductor, Eq. (2.5) to (2.10)
        const auto raised = raised_pairs(4);
        for (std::size_t k = 0; k < raised.size(); ++k) {
            for (int own : {raised[k].first, raised[k].second}) {
                std::vector<std::pair<int, int>> terms;
                for (int other = 0; other < 4; ++other)
                    if (other != raised[k].first && other != raised[k].second)
                        terms.emplace_back(own, other);
                equation(terms, 0.5 * (charges(own, k + 1) - ground(own)));
            }
        }
    } else if (n > 2) {
        // the two raised conductors' equations summed, Eq. (2.2)
        const auto raised = raised_pairs(n);
        for (std::size_t k = 0; k < raised.size(); ++k) {
            const auto [first, second] = raised[k];
            std::vector<std::pair<int, int>> terms;
            for (int other = 0; other < n; ++other)
                if (other != first && other != second) {
                    terms.emplace_back(first, other);
                    terms.emplace_back(second, other);
                }
            equation(terms, 0.5 * (charges(first, k + 1) + charges(second, k + 1) - ground(first) - ground(second)));
        }
    }

    Eigen::MatrixXd coupling = Eigen::MatrixXd::Zero(n, n);
    if (pairs.count() > 0) {
        Eigen::MatrixXd system(rows.size(), pairs.count());
        Eigen::VectorXd right(rows.size());
        for (std::size_t r = 0; r < rows.size(); ++r) {
            system.row(r) = rows[r].transpose();
            right(r) = values[r];
        }
        const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> factor(system);
        if (factor.rank() != pairs.count())
            throw std::runtime_error("from_even_odd: the odd modes do not determine every coupling");
        const Eigen::VectorXd solved = factor.solve(right);
        for (int i = 0; i < n; ++i)
            for (int j = i + 1; j < n; ++j)
                coupling(i, j) = coupling(j, i) = solved(pairs.index(i, j));
    }

    geometry::Capacitance result;
    result.ground = ground;
    result.coupling = coupling;
    result.maxwell = -coupling;
    for (int i = 0; i < n; ++i)
        result.maxwell(i, i) = ground(i) + coupling.row(i).sum();
    return result;
}

}
