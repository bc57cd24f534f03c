#include "spice/cache.hpp"

#include <array>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

#include <unistd.h>

#include "spice/deck.hpp"

namespace bnc::spice {

namespace {

std::uint32_t rotate(std::uint32_t value, int count) { return (value >> count) | (value << (32 - count)); }

// the first 32 bits of the fractional parts of the square roots (initial hash) and cube roots
// (round constants) of the first primes, FIPS 180-4 Sections 4.2.2 and 5.3.3
struct Constants {
    std::array<std::uint32_t, 8> initial{};
    std::array<std::uint32_t, 64> round{};

    Constants()
    {
        int found = 0;
        for (int candidate = 2; found < 64; ++candidate) {
            bool prime = true;
            for (int divisor = 2; divisor * divisor <= candidate; ++divisor)
                prime = prime && candidate % divisor != 0;
            if (!prime)
                continue;
            auto fraction = [](long double root) {
                return static_cast<std::uint32_t>(std::floor((root - std::floor(root)) * 4294967296.0L));
            };
            if (found < 8)
                initial[found] = fraction(std::sqrt(static_cast<long double>(candidate)));
            round[found] = fraction(std::cbrt(static_cast<long double>(candidate)));
            ++found;
        }
    }
};

const Constants& constants()
{
    static const Constants table;
    return table;
}

std::string expand(std::string text, const std::string& pdk_root, const std::string& pdk)
{
    for (const auto& [name, value] : {std::pair<std::string, std::string>{"$PDK_ROOT", pdk_root}, {"$PDK", pdk}}) {
        for (std::size_t at = text.find(name); at != std::string::npos; at = text.find(name, at + value.size()))
            text.replace(at, name.size(), value);
    }
    return text;
}

}

std::string sha256_hex(std::string_view bytes)
{
    const auto& table = constants();
    std::array<std::uint32_t, 8> hash = table.initial;

    std::string message(bytes);
    const std::uint64_t bits = static_cast<std::uint64_t>(bytes.size()) * 8;
    message.push_back(static_cast<char>(0x80));
    while (message.size() % 64 != 56)
        message.push_back('\0');
    for (int shift = 56; shift >= 0; shift -= 8)
        message.push_back(static_cast<char>((bits >> shift) & 0xff));

    for (std::size_t block = 0; block < message.size(); block += 64) {
        std::array<std::uint32_t, 64> schedule{};
        for (int t = 0; t < 16; ++t)
            for (int k = 0; k < 4; ++k)
                schedule[t] = (schedule[t] << 8) | static_cast<unsigned char>(message[block + 4 * t + k]);
        for (int t = 16; t < 64; ++t) {
            const std::uint32_t s0 = rotate(schedule[t - 15], 7) ^ rotate(schedule[t - 15], 18) ^ (schedule[t - 15] >> 3);
            const std::uint32_t s1 = rotate(schedule[t - 2], 17) ^ rotate(schedule[t - 2], 19) ^ (schedule[t - 2] >> 10);
            schedule[t] = schedule[t - 16] + s0 + schedule[t - 7] + s1;
        }

        std::array<std::uint32_t, 8> work = hash;
        for (int t = 0; t < 64; ++t) {
            const std::uint32_t e = work[4];
            const std::uint32_t a = work[0];
            const std::uint32_t sum1 = rotate(e, 6) ^ rotate(e, 11) ^ rotate(e, 25);
            const std::uint32_t choose = (e & work[5]) ^ (~e & work[6]);
            const std::uint32_t first = work[7] + sum1 + choose + table.round[t] + schedule[t];
            const std::uint32_t sum0 = rotate(a, 2) ^ rotate(a, 13) ^ rotate(a, 22);
            const std::uint32_t majority = (a & work[1]) ^ (a & work[2]) ^ (work[1] & work[2]);
            const std::uint32_t second = sum0 + majority;
            for (int k = 7; k > 0; --k)
                work[k] = work[k - 1];
            work[4] += first;
            work[0] = first + second;
        }
        for (int k = 0; k < 8; ++k)
            hash[k] += work[k];
    }

    std::ostringstream out;
    for (std::uint32_t word : hash)
        out << std::hex << std::setw(8) << std::setfill('0') << word;
    return out.str();
}

std::string measurement_source_hash() { return BLOCKNETCAP_MEASUREMENT_SOURCE; }

std::string file_bytes(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw Error("reference cache: cannot read " + file.string());
    std::ostringstream bytes;
    bytes << in.rdbuf();
    if (in.bad())
        throw Error("reference cache: reading " + file.string() + " failed");
    return bytes.str();
}

std::vector<std::filesystem::path> osdi_libraries(const std::filesystem::path& spiceinit,
                                                  const std::string& pdk_root, const std::string& pdk)
{
    std::vector<std::filesystem::path> libraries;
    std::istringstream lines(file_bytes(spiceinit));
    const std::regex osdi(R"(^\s*osdi\s+['"]?([^'"\s]+)['"]?\s*$)");
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (!std::regex_match(line, match, osdi))
            continue;
        const std::filesystem::path library = expand(match[1].str(), pdk_root, pdk);
        if (!std::filesystem::exists(library))
            throw Error("reference cache: " + spiceinit.string() + " loads " + library.string()
                        + ", which does not exist");
        libraries.push_back(library);
    }
    return libraries;
}

std::vector<std::filesystem::path> model_files(const std::filesystem::path& library)
{
    std::vector<std::filesystem::path> files{library};
    std::set<std::filesystem::path> seen{std::filesystem::weakly_canonical(library)};
    const std::regex include(R"(^\s*\.(include|inc|lib)\s+['"]?([^'"\s]+)['"]?(\s+\S+)?\s*$)", std::regex::icase);
    for (std::size_t next = 0; next < files.size(); ++next) {
        std::istringstream lines(file_bytes(files[next]));
        std::string line;
        while (std::getline(lines, line)) {
            std::smatch match;
            if (!std::regex_match(line, match, include))
                continue;
            // ".lib name" alone opens a section of the file itself
            const bool section_only = match[1].str().size() == 3 && !match[3].matched
                                      && std::tolower(match[1].str()[0]) == 'l';
            if (section_only)
                continue;
            std::filesystem::path file = match[2].str();
            if (file.is_relative())
                file = files[next].parent_path() / file;
            if (!std::filesystem::exists(file))
                throw Error("reference cache: " + files[next].string() + " includes " + file.string()
                            + ", which does not exist");
            if (seen.insert(std::filesystem::weakly_canonical(file)).second)
                files.push_back(file);
        }
    }
    return files;
}

namespace {

// a file's hash, kept for the process by path, size and modification time, since every point of a
// bench hashes the same large model and library files
std::string file_hash(const std::filesystem::path& file)
{
    static std::mutex guard;
    static std::map<std::tuple<std::string, std::uintmax_t, std::int64_t>, std::string> known;
    std::error_code error;
    const auto size = std::filesystem::file_size(file, error);
    const auto time = std::filesystem::last_write_time(file, error);
    if (error)
        throw Error("reference cache: cannot read " + file.string());
    const auto entry = std::make_tuple(std::filesystem::absolute(file).string(), size,
                                       static_cast<std::int64_t>(time.time_since_epoch().count()));
    {
        std::lock_guard lock(guard);
        if (const auto found = known.find(entry); found != known.end())
            return found->second;
    }
    const std::string hash = sha256_hex(file_bytes(file));
    std::lock_guard lock(guard);
    known[entry] = hash;
    return hash;
}

}

std::string reference_key(const KeyParts& parts)
{
    // each part is hashed apart and named, so no two different sets of parts join into the same text
    std::ostringstream all;
    auto part = [&](const std::string& name, const std::string& bytes) {
        all << name << " " << sha256_hex(bytes) << "\n";
    };
    auto file = [&](const std::string& name, const std::filesystem::path& path) {
        all << name << " " << file_hash(path) << "\n";
    };
    part("deck", parts.deck);
    part("point", parts.point);
    part("thresholds", parts.thresholds);
    part("measurement", parts.measurement_source);
    file("netlist", parts.netlist);
    for (const auto& model : model_files(parts.models))
        file("model " + model.filename().string(), model);
    file("spiceinit", parts.spiceinit);
    for (const auto& library : osdi_libraries(parts.spiceinit, parts.pdk_root, parts.pdk))
        file("osdi " + library.filename().string(), library);
    part("ngspice", parts.ngspice_version);
    file("libngspice", parts.ngspice_library);
    return sha256_hex(all.str());
}

ReferenceCache::ReferenceCache(std::filesystem::path folder) : folder_(std::move(folder))
{
    std::error_code error;
    std::filesystem::create_directories(folder_, error);
    if (error || !std::filesystem::is_directory(folder_))
        throw Error("reference cache: cannot make the folder " + folder_.string());
}

std::filesystem::path ReferenceCache::default_folder()
{
    if (const char* chosen = std::getenv("BLOCKNETCAP_CACHE"); chosen != nullptr && *chosen != '\0')
        return chosen;
    if (const char* cache = std::getenv("XDG_CACHE_HOME"); cache != nullptr && *cache != '\0')
        return std::filesystem::path(cache) / "blocknetcap" / "reference";
    const char* home = std::getenv("HOME");
    if (home == nullptr || *home == '\0')
        throw Error("reference cache: neither BLOCKNETCAP_CACHE, XDG_CACHE_HOME nor HOME is set");
    return std::filesystem::path(home) / ".cache" / "blocknetcap" / "reference";
}

std::filesystem::path ReferenceCache::file_of(const std::string& key) const
{
    if (key.size() != 64 || key.find_first_not_of("0123456789abcdef") != std::string::npos)
        throw Error("reference cache: '" + key + "' is not a key");
    return folder_ / (key + ".txt");
}

std::optional<std::string> ReferenceCache::find(const std::string& key) const
{
    const auto file = file_of(key);
    if (!std::filesystem::exists(file))
        return std::nullopt;
    return file_bytes(file);
}

void ReferenceCache::store(const std::string& key, const std::string& value) const
{
    const auto file = file_of(key);
    const auto temporary = folder_ / (key + ".tmp" + std::to_string(::getpid()));
    {
        std::ofstream out(temporary, std::ios::binary);
        out << value;
        if (!out)
            throw Error("reference cache: cannot write " + temporary.string());
    }
    std::error_code error;
    std::filesystem::rename(temporary, file, error);
    if (error)
        throw Error("reference cache: cannot move " + temporary.string() + " to " + file.string());
}

}
