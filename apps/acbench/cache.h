#pragma once

#include <map>
#include <mutex>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace arrivalcalc::bench {

std::string sha256_hex(std::string_view data);

struct RunResult {
    std::map<std::string, double> values;
    double cpu_seconds = 0.0;                    // of the ngspice run that made the values
    bool cached = false;
};

// Results by deck, under build/cache. The key is the SHA-256 of the deck text
// with the path on every .include and .lib line replaced by the digest of that
// file, whose own includes are replaced the same way. A copy of the project in
// another folder therefore finds the same entries, and a changed include misses.
class Cache {
public:
    explicit Cache(std::string folder);

    // Relative includes are taken from folder, where the deck will run
    std::string key(const std::string& deck_text, const std::string& folder);

    std::optional<RunResult> load(const std::string& key) const;
    void store(const std::string& key, const std::string& deck_name, const RunResult& result) const;

    std::string entry_path(const std::string& key) const;

private:
    std::string expanded(const std::string& text, const std::string& folder, const std::string& label,
                         std::vector<std::string>& chain);
    std::string file_digest(const std::string& path, const std::string& included_from,
                            std::vector<std::string>& chain);

    std::string folder_;
    std::mutex mutex_;
    std::map<std::string, std::string> digests_;
};

}  // namespace arrivalcalc::bench
