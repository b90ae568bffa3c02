#include "liberty/grid.h"

#include "core/error.h"
#include "core/text.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace ec::liberty {

namespace {

size_t interval(const std::vector<double>& index, double x)
{
    if (index.size() < 2)
        throw Error("table index needs two points");
    auto upper = std::upper_bound(index.begin(), index.end(), x);
    size_t i = upper == index.begin() ? 0 : static_cast<size_t>(upper - index.begin()) - 1;
    return std::min(i, index.size() - 2);
}

bool misses(double interpolated, double exact, const GridSpec& spec)
{
    double bound = std::max(spec.relativeTolerance * std::abs(exact), spec.absoluteTolerance);
    return std::abs(interpolated - exact) > bound;
}

}  // namespace

double Table::at(double slew, double load) const
{
    if (values.size() != index1.size())
        throw Error("table has " + std::to_string(values.size()) + " rows for " +
                    std::to_string(index1.size()) + " slews");
    size_t i = interval(index1, slew);
    size_t j = interval(index2, load);
    if (values[i].size() != index2.size() || values[i + 1].size() != index2.size())
        throw Error("table row does not match its load index");
    double u = (slew - index1[i]) / (index1[i + 1] - index1[i]);
    double v = (load - index2[j]) / (index2[j + 1] - index2[j]);
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] +
           (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1];
}

GridSpec GridSpec::forDrive(double driveMultiple)
{
    if (!(driveMultiple > 0))
        throw Error("drive multiple must be positive");
    GridSpec spec;
    spec.loadMin *= driveMultiple;
    spec.loadMax *= driveMultiple;
    return spec;
}

std::vector<double> logSpaced(double first, double last, int n)
{
    if (n < 2 || !(first > 0) || !(last > first))
        throw Error("cannot space " + std::to_string(n) + " points from " + formatNumber(first) +
                    " to " + formatNumber(last));
    std::vector<double> points;
    for (int k = 0; k < n; ++k)
        points.push_back(first * std::pow(last / first, static_cast<double>(k) / (n - 1)));
    points.back() = last;
    return points;
}

// All tables of one timing group (delay and transition, rise and fall) share one pair of
// indices, because the writer then needs one template per arc and a point that one table needs
// costs the others only cheap calculator runs. Each check takes the midpoints of every edge
// and the centre of every grid cell. A miss on an edge splits that edge's interval. A miss at
// the centre alone splits the axis with the larger one-dimensional error there.
RefinedTables refineTables(const std::vector<TableFunction>& functions, const GridSpec& spec,
                           const std::string& what)
{
    if (functions.empty())
        throw Error(what + ": no table to refine");

    RefinedTables result;
    result.index1 = logSpaced(spec.slewMin, spec.slewMax, spec.startPoints);
    result.index2 = logSpaced(spec.loadMin, spec.loadMax, spec.startPoints);

    std::map<std::pair<double, double>, std::vector<double>> cache;
    auto sample = [&](double slew, double load) -> const std::vector<double>& {
        auto key = std::make_pair(slew, load);
        auto it = cache.find(key);
        if (it != cache.end())
            return it->second;
        std::vector<double> values;
        for (const TableFunction& function : functions) {
            double value = function(slew, load);
            if (!std::isfinite(value))
                throw Error(what + ": calculator gave no finite value at slew " + formatNumber(slew) +
                            " s, load " + formatNumber(load) + " F");
            values.push_back(value);
        }
        ++result.evaluations;
        return cache.emplace(key, values).first->second;
    };

    for (;;) {
        // tables on the current indices
        result.tables.assign(functions.size(), Table{});
        for (size_t k = 0; k < functions.size(); ++k) {
            Table& table = result.tables[k];
            table.index1 = result.index1;
            table.index2 = result.index2;
            table.values.assign(result.index1.size(), std::vector<double>(result.index2.size()));
        }
        for (size_t i = 0; i < result.index1.size(); ++i)
            for (size_t j = 0; j < result.index2.size(); ++j) {
                const std::vector<double>& values = sample(result.index1[i], result.index2[j]);
                for (size_t k = 0; k < functions.size(); ++k)
                    result.tables[k].values[i][j] = values[k];
            }

        // midpoint checks
        std::set<size_t> split1, split2;
        for (size_t i = 0; i + 1 < result.index1.size(); ++i)
            for (size_t j = 0; j + 1 < result.index2.size(); ++j) {
                double s0 = result.index1[i], s1 = result.index1[i + 1];
                double l0 = result.index2[j], l1 = result.index2[j + 1];
                double sm = 0.5 * (s0 + s1), lm = 0.5 * (l0 + l1);
                for (size_t k = 0; k < functions.size(); ++k) {
                    const Table& table = result.tables[k];
                    for (double load : {l0, l1})
                        if (misses(table.at(sm, load), sample(sm, load)[k], spec))
                            split1.insert(i);
                    for (double slew : {s0, s1})
                        if (misses(table.at(slew, lm), sample(slew, lm)[k], spec))
                            split2.insert(j);
                    double centre = sample(sm, lm)[k];
                    if (!misses(table.at(sm, lm), centre, spec))
                        continue;
                    double alongSlew = std::abs(centre - 0.5 * (sample(s0, lm)[k] + sample(s1, lm)[k]));
                    double alongLoad = std::abs(centre - 0.5 * (sample(sm, l0)[k] + sample(sm, l1)[k]));
                    (alongSlew >= alongLoad ? split1 : split2).insert(alongSlew >= alongLoad ? i : j);
                }
            }
        if (split1.empty() && split2.empty())
            return result;

        size_t limit = static_cast<size_t>(spec.maxPoints);
        if (result.index1.size() + split1.size() > limit || result.index2.size() + split2.size() > limit)
            throw Error(what + ": tables need more than " + std::to_string(spec.maxPoints) +
                        " points an axis to interpolate within " +
                        formatNumber(spec.relativeTolerance * 100) + "% or " +
                        formatNumber(spec.absoluteTolerance * 1e12) + " ps");

        auto insert = [](std::vector<double>& index, const std::set<size_t>& split) {
            std::vector<double> points = index;
            for (size_t i : split)
                points.push_back(0.5 * (index[i] + index[i + 1]));
            std::sort(points.begin(), points.end());
            index = points;
        };
        insert(result.index1, split1);
        insert(result.index2, split2);
    }
}

}  // namespace ec::liberty
