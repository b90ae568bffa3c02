#pragma once

#include <functional>
#include <future>
#include <map>
#include <mutex>

namespace ec::spice {

// A fixed number of workers that run indexed jobs. Worker 0 is the calling thread.
class Pool {
public:
    // 0 takes the number of cores. A negative count is an error.
    explicit Pool(int workers = 0);

    int workers() const { return workers_; }

    // Runs job(index, worker) once for every index below count, handing indices out in order, and
    // returns when all have ended. After a job throws, no further index is handed out, and the
    // exception of the lowest failed index is rethrown, which is the same one whatever the number
    // of workers. A job that calls forEach runs those jobs itself on its own worker.
    void forEach(size_t count, const std::function<void(size_t index, int worker)>& job) const;

private:
    int workers_;
};

// Values computed once per key and shared between threads. The first caller of a key computes it
// outside the lock, and later callers of the same key wait for that value, so no key is solved
// twice. An exception is stored and rethrown to every caller of the key.
template <typename Key, typename Value>
class SharedMemo {
public:
    template <typename Compute>
    Value get(const Key& key, Compute compute)
    {
        std::promise<Value> promise;
        std::shared_future<Value> value;
        bool added = false;
        {
            std::lock_guard<std::mutex> lock(mutex_);
            auto entry = values_.try_emplace(key);
            added = entry.second;
            if (added)
                entry.first->second = promise.get_future().share();
            value = entry.first->second;
        }
        if (!added)
            return value.get();
        try {
            promise.set_value(compute());
        } catch (...) {
            promise.set_exception(std::current_exception());
        }
        return value.get();
    }

    size_t size() const
    {
        std::lock_guard<std::mutex> lock(mutex_);
        return values_.size();
    }

private:
    mutable std::mutex mutex_;
    std::map<Key, std::shared_future<Value>> values_;
};

}  // namespace ec::spice
