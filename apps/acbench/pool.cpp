#include "pool.h"

#include "runner.h"
#include "util/error.h"

#include <atomic>
#include <filesystem>
#include <mutex>
#include <thread>

namespace arrivalcalc::bench {

Slots::Slots(int count) : free_(count)
{
    if (count < 1)
        throw Error("--jobs must be at least 1");
}

void Slots::acquire()
{
    std::unique_lock<std::mutex> lock(mutex_);
    freed_.wait(lock, [&] { return free_ > 0; });
    --free_;
}

void Slots::release()
{
    {
        std::lock_guard<std::mutex> lock(mutex_);
        ++free_;
    }
    freed_.notify_one();
}

std::vector<RunResult> run_pool(const std::vector<Deck>& decks, Cache& cache, int jobs,
                                const std::string& runs_folder, std::ostream& progress, Slots* slots)
{
    if (jobs < 1)
        throw Error("--jobs must be at least 1");

    std::vector<RunResult> results(decks.size());
    std::vector<std::string> failures(decks.size());
    std::atomic<std::size_t> next{0};
    std::mutex mutex;
    std::size_t done = 0;
    std::size_t hits = 0;

    auto work = [&](int worker) {
        std::string folder = (std::filesystem::path(runs_folder) / ("worker-" + std::to_string(worker))).string();
        for (std::size_t index = next++; index < decks.size(); index = next++) {
            if (slots)
                slots->acquire();
            try {
                results[index] = run_session(decks[index], cache, folder);
            } catch (const std::exception& error) {
                failures[index] = error.what();
            }
            if (slots)
                slots->release();

            std::lock_guard<std::mutex> lock(slots ? slots->output() : mutex);
            ++done;
            if (results[index].cached)
                ++hits;
            progress << "acbench: " << done << " of " << decks.size() << " sessions done, " << hits
                     << " from the cache" << (failures[index].empty() ? "" : ", 1 failed: " + decks[index].name)
                     << std::endl;
        }
    };

    std::vector<std::thread> workers;
    int count = std::min<int>(jobs, static_cast<int>(decks.size()));
    for (int worker = 1; worker <= count; ++worker)
        workers.emplace_back(work, worker);
    for (std::thread& worker : workers)
        worker.join();

    std::string message;
    for (const std::string& failure : failures) {
        if (!failure.empty())
            message += (message.empty() ? "" : "\n") + failure;
    }
    if (!message.empty())
        throw Error(message);
    return results;
}

}  // namespace arrivalcalc::bench
