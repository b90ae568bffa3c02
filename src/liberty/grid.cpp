#include "liberty/grid.h"

#include "core/error.h"
#include "core/text.h"

#include <Eigen/Sparse>
#include <algorithm>
#include <cmath>
#include <limits>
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

// Interpolation error over its allowance; above 1 is a miss.
double missRatio(double interpolated, double exact, const GridSpec& spec)
{
    double bound = std::max(spec.relativeTolerance * std::abs(exact), spec.absoluteTolerance);
    return std::abs(interpolated - exact) / bound;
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

// Points a unit of index needs, from the midpoint misses of a fine pilot grid. A miss ratio r
// over an interval of width h asks for h / sqrt(r), because bilinear error grows with h squared.
struct Density {
    std::vector<double> slew, load;        // pilot points
    std::vector<double> weight1, weight2;  // sqrt of the worst miss ratio of each pilot interval
    double total1 = 0.0, total2 = 0.0;
};

template <typename Sample>
Density pilotDensity(Sample& sample, const GridSpec& spec, size_t tables)
{
    constexpr int kPilotPoints = 49;
    constexpr int kCrossPoints = 13;
    // a floor keeps a flat stretch from swallowing a whole axis in one interval
    constexpr double kFloor = 0.01;
    Density density;
    density.slew = logSpaced(spec.slewMin, spec.slewMax, kPilotPoints);
    density.load = logSpaced(spec.loadMin, spec.loadMax, kPilotPoints);
    std::vector<double> crossSlew = logSpaced(spec.slewMin, spec.slewMax, kCrossPoints);
    std::vector<double> crossLoad = logSpaced(spec.loadMin, spec.loadMax, kCrossPoints);

    auto ratio = [&](const std::vector<double>& a, const std::vector<double>& b, const std::vector<double>& middle) {
        double worst = 0.0;
        for (size_t k = 0; k < tables; ++k)
            worst = std::max(worst, missRatio(0.5 * (a[k] + b[k]), middle[k], spec));
        return worst;
    };
    for (size_t i = 0; i + 1 < density.slew.size(); ++i) {
        double worst = 0.0;
        double middle = 0.5 * (density.slew[i] + density.slew[i + 1]);
        for (double load : crossLoad)
            worst = std::max(worst, ratio(sample(density.slew[i], load), sample(density.slew[i + 1], load),
                                          sample(middle, load)));
        density.weight1.push_back(std::max(std::sqrt(worst), kFloor));
        density.total1 += density.weight1.back();
    }
    for (size_t j = 0; j + 1 < density.load.size(); ++j) {
        double worst = 0.0;
        double middle = 0.5 * (density.load[j] + density.load[j + 1]);
        for (double slew : crossSlew)
            worst = std::max(worst, ratio(sample(slew, density.load[j]), sample(slew, density.load[j + 1]),
                                          sample(slew, middle)));
        density.weight2.push_back(std::max(std::sqrt(worst), kFloor));
        density.total2 += density.weight2.back();
    }
    return density;
}

// `count` points from the first pilot point to the last with equal shares of the weight between
// neighbours, the weight spread evenly inside each pilot interval.
std::vector<double> spaceByDensity(const std::vector<double>& pilot, const std::vector<double>& weight, size_t count)
{
    double total = 0.0;
    for (double w : weight)
        total += w;
    std::vector<double> points = {pilot.front()};
    double target = total / static_cast<double>(count - 1);
    double reached = 0.0;
    size_t interval = 0;
    for (size_t n = 1; n + 1 < count; ++n) {
        double goal = target * static_cast<double>(n);
        while (interval < weight.size() && reached + weight[interval] < goal)
            reached += weight[interval++];
        double fraction = interval < weight.size() ? (goal - reached) / weight[interval] : 1.0;
        size_t at = std::min(interval, weight.size() - 1);
        points.push_back(pilot[at] + fraction * (pilot[at + 1] - pilot[at]));
    }
    points.push_back(pilot.back());
    return points;
}

// Points where a table must agree with the calculator: every grid point, the midpoint of every
// cell edge and the centre of every cell.
std::vector<std::pair<double, double>> checkedPoints(const std::vector<double>& index1, const std::vector<double>& index2)
{
    auto halves = [](const std::vector<double>& index) {
        std::vector<double> points;
        for (size_t i = 0; i < index.size(); ++i) {
            points.push_back(index[i]);
            if (i + 1 < index.size())
                points.push_back(0.5 * (index[i] + index[i + 1]));
        }
        return points;
    };
    std::vector<std::pair<double, double>> points;
    for (double slew : halves(index1))
        for (double load : halves(index2))
            points.emplace_back(slew, load);
    return points;
}

// Tables refined together share one pair of indices. Each check takes the midpoints of every edge
// and the centre of every grid cell. A miss on an edge counts against that edge's interval, and a
// miss at the centre against the axis with the larger one-dimensional error there.
RefinedTables refineTables(const std::vector<TableFunction>& functions, const GridSpec& spec,
                           const std::string& what)
{
    RefinedTables result = refineTablesBest(functions, spec, what);
    if (!result.reached)
        throw Error(result.shortfall);
    return result;
}

RefinedTables refineTablesBest(const std::vector<TableFunction>& functions, const GridSpec& spec,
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

    bool placed = false;
    bool finalPass = false;
    size_t count1 = 0, count2 = 0;
    Density placement;
    for (;;) {
        // Sampled tables show where each axis bends, and the fitted ones are what gets written.
        std::vector<Table> sampled(functions.size());
        result.tables.assign(functions.size(), Table{});
        double worst = 0.0;
        for (size_t k = 0; k < functions.size(); ++k) {
            auto value = [&](double slew, double load) { return sample(slew, load)[k]; };
            Table& table = sampled[k];
            table.index1 = result.index1;
            table.index2 = result.index2;
            for (double slew : result.index1) {
                table.values.emplace_back();
                for (double load : result.index2)
                    table.values.back().push_back(value(slew, load));
            }
            result.tables[k] = fitTable(result.index1, result.index2, value, spec);
            worst = std::max(worst, worstMissRatio(result.tables[k], value, spec));
        }
        if (worst <= 1.0)
            return result;
        if (finalPass) {
            result.reached = false;
            result.worstRatio = worst;
            result.shortfall = what + ": tables need more than " + std::to_string(spec.maxPoints) +
                               " points an axis to interpolate within " +
                               formatNumber(spec.relativeTolerance * 100) + "% or " +
                               formatNumber(spec.absoluteTolerance * 1e12) + " ps (worst " +
                               formatNumber(std::round(worst * 100) / 100) + " of the allowance at " +
                               std::to_string(result.index1.size()) + " by " +
                               std::to_string(result.index2.size()) + " points)";
            return result;
        }

        // midpoint misses of the sampled tables, worst of every interval
        std::map<size_t, double> miss1, miss2;
        auto record = [](std::map<size_t, double>& misses, size_t interval, double ratio) {
            if (ratio > 1.0)
                misses[interval] = std::max(misses[interval], ratio);
        };
        for (size_t i = 0; i + 1 < result.index1.size(); ++i)
            for (size_t j = 0; j + 1 < result.index2.size(); ++j) {
                double s0 = result.index1[i], s1 = result.index1[i + 1];
                double l0 = result.index2[j], l1 = result.index2[j + 1];
                double sm = 0.5 * (s0 + s1), lm = 0.5 * (l0 + l1);
                for (size_t k = 0; k < functions.size(); ++k) {
                    const Table& table = sampled[k];
                    for (double load : {l0, l1})
                        record(miss1, i, missRatio(table.at(sm, load), sample(sm, load)[k], spec));
                    for (double slew : {s0, s1})
                        record(miss2, j, missRatio(table.at(slew, lm), sample(slew, lm)[k], spec));
                    double centre = sample(sm, lm)[k];
                    double ratio = missRatio(table.at(sm, lm), centre, spec);
                    if (ratio <= 1.0)
                        continue;
                    double alongSlew = std::abs(centre - 0.5 * (sample(s0, lm)[k] + sample(s1, lm)[k]));
                    double alongLoad = std::abs(centre - 0.5 * (sample(sm, l0)[k] + sample(sm, l1)[k]));
                    if (alongSlew >= alongLoad)
                        record(miss1, i, ratio);
                    else
                        record(miss2, j, ratio);
                }
            }
        // The fit starts from the sampled values, so it misses only where they do.
        if (miss1.empty() && miss2.empty())
            throw Error(what + ": the fitted table misses where the sampled one does not");

        // One point a pass on each axis that misses, in its worst interval, so the points gather
        // where the tables bend.
        size_t limit = static_cast<size_t>(spec.maxPoints);
        bool full1 = !miss1.empty() && result.index1.size() >= limit;
        bool full2 = !miss2.empty() && result.index2.size() >= limit;
        if ((full1 || full2) && !placed) {
            // Bisection has spent the points. Space them again by the curvature that a pilot grid
            // shows, and count up from the fewest points that spacing predicts.
            placed = true;
            placement = pilotDensity(sample, spec, functions.size());
            // a fitted table misses about half as much as a sampled one, and the miss falls with the
            // square of the spacing
            auto start = [&](double total) {
                size_t wanted = static_cast<size_t>(std::ceil(total / std::sqrt(2.0))) + 1;
                return std::min(limit, std::max<size_t>(spec.startPoints, wanted));
            };
            count1 = start(placement.total1);
            count2 = start(placement.total2);
            result.index1 = spaceByDensity(placement.slew, placement.weight1, count1);
            result.index2 = spaceByDensity(placement.load, placement.weight2, count2);
            continue;
        }
        if (placed) {
            bool grow1 = !miss1.empty() && count1 < limit;
            bool grow2 = !miss2.empty() && count2 < limit;
            if (!grow1 && !grow2) {
                // the best grid at the limit, checked once more for its worst miss
                finalPass = true;
                continue;
            }
            count1 += grow1 ? 1 : 0;
            count2 += grow2 ? 1 : 0;
            result.index1 = spaceByDensity(placement.slew, placement.weight1, count1);
            result.index2 = spaceByDensity(placement.load, placement.weight2, count2);
            continue;
        }

        auto insertWorst = [](std::vector<double>& index, const std::map<size_t, double>& misses) {
            if (misses.empty())
                return;
            auto worst = misses.begin();
            for (auto it = misses.begin(); it != misses.end(); ++it)
                if (it->second > worst->second)
                    worst = it;
            double point = 0.5 * (index[worst->first] + index[worst->first + 1]);
            index.insert(index.begin() + static_cast<long>(worst->first) + 1, point);
        };
        insertWorst(result.index1, miss1);
        insertWorst(result.index2, miss2);
    }
}

// Values that make bilinear interpolation follow `function` over the checked points. A sampled
// table is exact at the grid points and misses most at the centres, and a convex surface loses about
// half of that miss when the values are fitted over both. Least squares weighted by each point's
// allowance, reweighted a few times toward the worst points (Lawson), comes close to the minimax fit.
Table fitTable(const std::vector<double>& index1, const std::vector<double>& index2,
               const TableFunction& function, const GridSpec& spec)
{
    constexpr int kRounds = 12;
    const size_t rows = index1.size(), columns = index2.size();
    auto unknown = [columns](size_t i, size_t j) { return static_cast<int>(i * columns + j); };
    auto points = checkedPoints(index1, index2);

    // each checked point is a bilinear blend of at most four table entries
    struct Blend {
        int entry[4];
        double weight[4];
        double target, allowance;
    };
    std::vector<Blend> blends;
    for (const auto& [slew, load] : points) {
        size_t i = std::min<size_t>(std::upper_bound(index1.begin(), index1.end(), slew) - index1.begin(), rows - 1);
        size_t j = std::min<size_t>(std::upper_bound(index2.begin(), index2.end(), load) - index2.begin(), columns - 1);
        i = i == 0 ? 0 : i - 1;
        j = j == 0 ? 0 : j - 1;
        double u = (slew - index1[i]) / (index1[i + 1] - index1[i]);
        double v = (load - index2[j]) / (index2[j + 1] - index2[j]);
        double target = function(slew, load);
        Blend blend{{unknown(i, j), unknown(i + 1, j), unknown(i, j + 1), unknown(i + 1, j + 1)},
                    {(1 - u) * (1 - v), u * (1 - v), (1 - u) * v, u * v},
                    target,
                    std::max(spec.relativeTolerance * std::abs(target), spec.absoluteTolerance)};
        blends.push_back(blend);
    }

    Eigen::VectorXd values(static_cast<Eigen::Index>(rows * columns));
    for (size_t i = 0; i < rows; ++i)
        for (size_t j = 0; j < columns; ++j)
            values[unknown(i, j)] = function(index1[i], index2[j]);

    // the sampled values are the first candidate, so the fit never does worse than they do
    auto worstOf = [&](const Eigen::VectorXd& candidate, std::vector<double>* ratios) {
        double worst = 0.0;
        for (size_t p = 0; p < blends.size(); ++p) {
            const Blend& blend = blends[p];
            double interpolated = 0.0;
            for (int a = 0; a < 4; ++a)
                interpolated += blend.weight[a] * candidate[blend.entry[a]];
            double ratio = std::abs(interpolated - blend.target) / blend.allowance;
            if (ratios)
                (*ratios)[p] = ratio;
            worst = std::max(worst, ratio);
        }
        return worst;
    };
    std::vector<double> emphasis(blends.size(), 1.0);
    Eigen::VectorXd best = values;
    double bestWorst = worstOf(values, nullptr);
    for (int round = 0; round < kRounds; ++round) {
        std::vector<Eigen::Triplet<double>> entries;
        Eigen::VectorXd rhs = Eigen::VectorXd::Zero(values.size());
        for (size_t p = 0; p < blends.size(); ++p) {
            const Blend& blend = blends[p];
            double scale = emphasis[p] / (blend.allowance * blend.allowance);
            for (int a = 0; a < 4; ++a) {
                if (blend.weight[a] == 0.0)
                    continue;
                rhs[blend.entry[a]] += scale * blend.weight[a] * blend.target;
                for (int c = 0; c < 4; ++c)
                    if (blend.weight[c] != 0.0)
                        entries.emplace_back(blend.entry[a], blend.entry[c], scale * blend.weight[a] * blend.weight[c]);
            }
        }
        Eigen::SparseMatrix<double> normal(values.size(), values.size());
        normal.setFromTriplets(entries.begin(), entries.end());
        Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> solver(normal);
        if (solver.info() != Eigen::Success)
            throw Error("table fit: the normal equations cannot be solved");
        values = solver.solve(rhs);

        std::vector<double> ratio(blends.size());
        double worst = worstOf(values, &ratio);
        double mean = 0.0;
        for (double r : ratio)
            mean += r;
        mean /= static_cast<double>(blends.size());
        if (worst < bestWorst) {
            bestWorst = worst;
            best = values;
        }
        if (!(mean > 0.0))
            break;
        for (size_t p = 0; p < blends.size(); ++p)
            emphasis[p] = std::min(emphasis[p] * std::max(ratio[p] / mean, 1e-3), 1e6);
    }

    Table table;
    table.index1 = index1;
    table.index2 = index2;
    table.values.assign(rows, std::vector<double>(columns));
    for (size_t i = 0; i < rows; ++i)
        for (size_t j = 0; j < columns; ++j)
            table.values[i][j] = best[unknown(i, j)];
    return table;
}

double worstMissRatio(const Table& table, const TableFunction& function, const GridSpec& spec)
{
    double worst = 0.0;
    for (const auto& [slew, load] : checkedPoints(table.index1, table.index2))
        worst = std::max(worst, missRatio(table.at(slew, load), function(slew, load), spec));
    return worst;
}

}  // namespace ec::liberty
