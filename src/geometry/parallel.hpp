#pragma once

#include <algorithm>
#include <atomic>
#include <cstddef>
#include <exception>
#include <string>
#include <thread>
#include <vector>

namespace bnc::geometry {

// work(i) for every i below count on `jobs` threads, one index per thread at a time. A failure
// does not stop the others; its message comes back at its index, and an index that ran cleanly
// has an empty one
template <typename Work>
std::vector<std::string> for_each_index(std::size_t count, int jobs, Work work)
{
    std::vector<std::string> failures(count);
    std::atomic<std::size_t> next{0};
    auto worker = [&] {
        for (std::size_t i = next++; i < count; i = next++) {
            try {
                work(i);
            } catch (const std::exception& error) {
                failures[i] = error.what();
                if (failures[i].empty())
                    failures[i] = "failed without a message";
            }
        }
    };
    std::vector<std::thread> threads;
    for (int k = 0; k < std::max(1, jobs); ++k)
        threads.emplace_back(worker);
    for (auto& thread : threads)
        thread.join();
    return failures;
}

}
