#pragma once

#include <algorithm>
#include <cstdlib>
#include <string>
#include <thread>
#include <vector>

namespace bnc::app {

// indices 0 to count - 1 dealt out in turn to min(jobs, count) shares, so that every worker gets
// small and large cases alike
inline std::vector<std::vector<std::size_t>> deal_out(std::size_t count, int jobs)
{
    const std::size_t workers = std::min<std::size_t>(static_cast<std::size_t>(std::max(jobs, 1)), count);
    std::vector<std::vector<std::size_t>> shares(workers);
    for (std::size_t index = 0; index < count; ++index)
        shares[index % workers].push_back(index);
    return shares;
}

// every command run by the shell at once, one thread each, and their exit statuses in order
inline std::vector<int> run_at_once(const std::vector<std::string>& commands)
{
    std::vector<int> statuses(commands.size(), -1);
    std::vector<std::thread> threads;
    for (std::size_t worker = 0; worker < commands.size(); ++worker)
        threads.emplace_back([&, worker] { statuses[worker] = std::system(commands[worker].c_str()); });
    for (auto& thread : threads)
        thread.join();
    return statuses;
}

// a word that the shell takes as it is
inline std::string shell_quoted(const std::string& text)
{
    std::string result = "'";
    for (const char character : text)
        result += character == '\'' ? std::string("'\\''") : std::string(1, character);
    return result + "'";
}

}
