#pragma once

#include "cache.h"
#include "deck.h"

#include <atomic>
#include <condition_variable>
#include <mutex>
#include <ostream>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

// Ngspice runs that two pools running at once may hold between them, and
// the lock of their shared progress stream
class Slots {
public:
    explicit Slots(int count);
    void acquire();
    void release();
    std::mutex& output() { return output_; }

    // slots that the other pool keeps, so that this one sizes its sessions
    // to the rest
    void reserve(int count) { reserved_ = count; }
    int reserved() const { return reserved_; }

private:
    int free_;
    std::atomic<int> reserved_{0};
    std::mutex mutex_;
    std::condition_variable freed_;
    std::mutex output_;
};

// Runs the decks on jobs workers, worker N in runs_folder/worker-N, with a
// progress line on progress after each session; with slots, each run also
// holds one of them. Every deck is tried; any failures are then thrown
// together as one Error.
std::vector<RunResult> run_pool(const std::vector<Deck>& decks, Cache& cache, int jobs,
                                const std::string& runs_folder, std::ostream& progress, Slots* slots = nullptr);

}  // namespace arrivalcalc::bench
