#include "core/error.h"
#include "liberty/grid.h"
#include "spice/pool.h"

#include <gtest/gtest.h>

#include <atomic>
#include <cmath>
#include <mutex>
#include <set>
#include <string>
#include <thread>
#include <tuple>
#include <vector>

using namespace ec;
using namespace ec::spice;

TEST(Pool, WorkerCount)
{
    EXPECT_EQ(Pool(1).workers(), 1);
    EXPECT_EQ(Pool(3).workers(), 3);
    EXPECT_GE(Pool(0).workers(), 1);
    EXPECT_THROW(Pool(-1), Error);
}

TEST(Pool, EveryIndexOnceOnItsWorkers)
{
    for (int workers : {1, 4}) {
        Pool pool(workers);
        std::vector<std::atomic<int>> runs(100);
        std::mutex mutex;
        std::set<std::thread::id> threads;
        std::set<int> seen;
        pool.forEach(runs.size(), [&](size_t index, int worker) {
            ++runs[index];
            std::lock_guard<std::mutex> lock(mutex);
            threads.insert(std::this_thread::get_id());
            seen.insert(worker);
        });
        for (const std::atomic<int>& count : runs)
            EXPECT_EQ(count, 1);
        EXPECT_LE(threads.size(), static_cast<size_t>(workers));
        EXPECT_GE(*seen.begin(), 0);
        EXPECT_LT(*seen.rbegin(), workers);
        if (workers == 1) {
            EXPECT_EQ(threads, std::set<std::thread::id>{std::this_thread::get_id()});
        }
    }
}

TEST(Pool, NoJobs)
{
    bool called = false;
    Pool(4).forEach(0, [&](size_t, int) { called = true; });
    EXPECT_FALSE(called);
}

TEST(Pool, LowestFailedIndexIsRethrown)
{
    for (int workers : {1, 4}) {
        std::atomic<int> runs{0};
        auto job = [&](size_t index, int) {
            ++runs;
            if (index == 2 || index == 5)
                throw Error("job " + std::to_string(index));
        };
        try {
            Pool(workers).forEach(40, job);
            ADD_FAILURE() << "no failure with " << workers << " workers";
        } catch (const Error& failure) {
            EXPECT_STREQ(failure.what(), "job 2");
        }
        // one worker stops right after the failure
        if (workers == 1) {
            EXPECT_EQ(runs, 3);
        }
    }
}

// The higher index fails first, and the lower one's failure is still the one reported.
TEST(Pool, LowerIndexWinsWhenItFailsLater)
{
    std::atomic<bool> higherFailed{false};
    auto job = [&](size_t index, int) {
        if (index == 6) {
            higherFailed = true;
            throw Error("job 6");
        }
        if (index == 1) {
            for (long spin = 0; !higherFailed; ++spin)
                if (spin > 100000000L)
                    throw Error("job 6 never ran");
                else
                    std::this_thread::yield();
            throw Error("job 1");
        }
    };
    try {
        Pool(4).forEach(8, job);
        ADD_FAILURE() << "no failure";
    } catch (const Error& failure) {
        EXPECT_STREQ(failure.what(), "job 1");
    }
}

TEST(Pool, NestedJobsStayOnTheirWorker)
{
    Pool pool(2);
    std::atomic<int> mismatches{0};
    std::atomic<int> inner{0};
    std::mutex mutex;
    std::set<std::thread::id> threads;
    pool.forEach(6, [&](size_t, int outerWorker) {
        std::thread::id outerThread = std::this_thread::get_id();
        pool.forEach(3, [&](size_t, int innerWorker) {
            ++inner;
            if (innerWorker != outerWorker || std::this_thread::get_id() != outerThread)
                ++mismatches;
            std::lock_guard<std::mutex> lock(mutex);
            threads.insert(std::this_thread::get_id());
        });
    });
    EXPECT_EQ(inner, 18);
    EXPECT_EQ(mismatches, 0);
    EXPECT_LE(threads.size(), 2u);
}

TEST(SharedMemo, EachKeyComputedOnce)
{
    SharedMemo<int, double> memo;
    std::vector<std::atomic<int>> computed(10);
    std::atomic<int> wrong{0};
    Pool(4).forEach(400, [&](size_t index, int) {
        int key = static_cast<int>(index % 10);
        double value = memo.get(key, [&] {
            ++computed[key];
            return 0.5 * key;
        });
        if (value != 0.5 * key)
            ++wrong;
    });
    for (const std::atomic<int>& count : computed)
        EXPECT_EQ(count, 1);
    EXPECT_EQ(wrong, 0);
    EXPECT_EQ(memo.size(), 10u);
}

TEST(SharedMemo, FailureReachesEveryCaller)
{
    SharedMemo<int, double> memo;
    std::atomic<int> computed{0};
    std::atomic<int> failures{0};
    Pool(4).forEach(50, [&](size_t, int) {
        try {
            memo.get(3, [&]() -> double {
                ++computed;
                throw Error("no value at 3");
            });
        } catch (const Error& failure) {
            if (std::string(failure.what()) == "no value at 3")
                ++failures;
        }
    });
    EXPECT_EQ(computed, 1);
    EXPECT_EQ(failures, 50);
}

namespace {

using liberty::RefinedTables;
using liberty::TableFunction;

struct Timing {
    double delay = 0.0;
    double transition = 0.0;
};

// Delay and transition of a made-up stage, with a step in the falling delay that no grid within
// the point limit follows.
Timing madeUpStage(double slew, double load, bool rise)
{
    double drive = rise ? 6e3 : 4e3;
    Timing timing;
    timing.delay = 5e-12 + 0.3 * slew + drive * load + 2e-6 * std::sqrt(slew) * (rise ? 1.0 : 1.3);
    if (!rise && slew > 7e-10)
        timing.delay += 30e-12;
    timing.transition = 8e-12 + 0.1 * slew + 2.2 * drive * load + 1e-11 * std::log1p(slew * 1e10);
    return timing;
}

// The four tables of a made-up timing group refined on `workers`, sharing one memo as the liberty
// command's groups do. Returns the number of stage solves beside the tables.
std::vector<RefinedTables> refineOnPool(int workers, size_t& solves)
{
    SharedMemo<std::tuple<double, double, bool>, Timing> memo;
    std::atomic<size_t> computed{0};
    auto at = [&](double slew, double load, bool rise) {
        return memo.get(std::make_tuple(slew, load, rise), [&] {
            ++computed;
            return madeUpStage(slew, load, rise);
        });
    };
    std::vector<TableFunction> functions = {
        [&](double s, double c) { return at(s, c, true).delay; },
        [&](double s, double c) { return at(s, c, false).delay; },
        [&](double s, double c) { return at(s, c, true).transition; },
        [&](double s, double c) { return at(s, c, false).transition; },
    };
    std::vector<RefinedTables> refined(functions.size());
    Pool(workers).forEach(functions.size(), [&](size_t table, int) {
        refined[table] = liberty::refineTablesBest({functions[table]}, liberty::GridSpec{}, "made-up");
    });
    solves = computed;
    EXPECT_EQ(solves, memo.size());
    return refined;
}

}  // namespace

TEST(SharedMemo, RefinedTablesDoNotDependOnWorkers)
{
    size_t solvesAlone = 0, solvesShared = 0;
    std::vector<RefinedTables> alone = refineOnPool(1, solvesAlone);
    std::vector<RefinedTables> shared = refineOnPool(4, solvesShared);
    EXPECT_EQ(solvesAlone, solvesShared);
    ASSERT_EQ(alone.size(), shared.size());

    // one table reaches the limit, so both ends of the refinement are compared
    EXPECT_FALSE(alone[1].reached);
    EXPECT_TRUE(alone[0].reached);
    EXPECT_GT(alone[0].index1.size(), 8u);
    for (size_t k = 0; k < alone.size(); ++k) {
        EXPECT_EQ(alone[k].index1, shared[k].index1);
        EXPECT_EQ(alone[k].index2, shared[k].index2);
        ASSERT_EQ(alone[k].tables.size(), 1u);
        ASSERT_EQ(shared[k].tables.size(), 1u);
        EXPECT_EQ(alone[k].tables[0].values, shared[k].tables[0].values);
        EXPECT_EQ(alone[k].reached, shared[k].reached);
        EXPECT_EQ(alone[k].worstRatio, shared[k].worstRatio);
        EXPECT_EQ(alone[k].shortfall, shared[k].shortfall);
        EXPECT_EQ(alone[k].evaluations, shared[k].evaluations);
    }
}
