#include "spice/pool.h"

#include "core/error.h"

#include <algorithm>
#include <atomic>
#include <exception>
#include <string>
#include <thread>
#include <vector>

namespace ec::spice {

namespace {

// worker of the job running on this thread, -1 outside every pool
thread_local int currentWorker = -1;

}  // namespace

Pool::Pool(int workers)
{
    if (workers < 0)
        throw Error("worker count must be 0 (every core) or more, not " + std::to_string(workers));
    if (workers == 0)
        workers = static_cast<int>(std::thread::hardware_concurrency());
    workers_ = std::max(1, workers);
}

void Pool::forEach(size_t count, const std::function<void(size_t index, int worker)>& job) const
{
    if (count == 0)
        return;

    // Jobs started from inside a job stay on that worker, so the pool never holds more than its
    // own number of threads and a worker's run folder is not shared.
    if (currentWorker >= 0) {
        for (size_t index = 0; index < count; ++index)
            job(index, currentWorker);
        return;
    }

    std::vector<std::exception_ptr> failures(count);
    std::atomic<size_t> next{0};
    std::atomic<bool> stop{false};
    auto work = [&](int worker) {
        currentWorker = worker;
        while (!stop) {
            size_t index = next++;
            if (index >= count)
                break;
            try {
                job(index, worker);
            } catch (...) {
                failures[index] = std::current_exception();
                stop = true;
            }
        }
        currentWorker = -1;
    };

    int threadCount = static_cast<int>(std::min<size_t>(static_cast<size_t>(workers_), count));
    std::vector<std::thread> threads;
    std::exception_ptr startFailure;
    try {
        for (int worker = 1; worker < threadCount; ++worker)
            threads.emplace_back(work, worker);
    } catch (...) {
        // the threads already started must be joined before the failure leaves
        startFailure = std::current_exception();
        stop = true;
    }
    if (!startFailure)
        work(0);
    for (std::thread& thread : threads)
        thread.join();
    if (startFailure)
        std::rethrow_exception(startFailure);

    // Indices are handed out in order and every job that started has ended, so the lowest failed
    // index is the lowest of all that would fail.
    for (const std::exception_ptr& failure : failures)
        if (failure)
            std::rethrow_exception(failure);
}

}  // namespace ec::spice
