#include "cache.h"

#include "util/error.h"
#include "util/text.h"

#include <nlohmann/json.hpp>
#include <openssl/evp.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

namespace arrivalcalc::bench {

namespace fs = std::filesystem;
using nlohmann::json;

std::string sha256_hex(std::string_view data)
{
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr) != 1)
        throw Error("SHA-256 failed");

    static const char hex[] = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < length; ++i) {
        text += hex[digest[i] >> 4];
        text += hex[digest[i] & 0xf];
    }
    return text;
}

namespace {

struct IncludeLine {
    std::string keyword;                         // .include or .lib
    std::string path;
    std::string section;                         // .lib only
};

std::string unquoted(const std::string& word)
{
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        return word.substr(1, word.size() - 2);
    return word;
}

// .lib with a single word opens a section inside a library file, so only the
// two-word form includes anything
std::optional<IncludeLine> include_line(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    if (words.empty())
        return std::nullopt;

    std::string keyword = lowercase(words[0]);
    if ((keyword == ".include" || keyword == ".inc") && words.size() == 2)
        return IncludeLine{".include", unquoted(words[1]), ""};
    if (keyword == ".lib" && words.size() == 3)
        return IncludeLine{".lib", unquoted(words[1]), words[2]};
    if (keyword == ".include" || keyword == ".inc")
        throw Error("cannot read the include line: " + line);
    return std::nullopt;
}

}  // namespace

Cache::Cache(std::string folder) : folder_(std::move(folder)) {}

std::string Cache::key(const std::string& deck_text, const std::string& folder)
{
    std::lock_guard<std::mutex> lock(mutex_);
    std::vector<std::string> chain;
    return sha256_hex(expanded(deck_text, folder, "deck", chain));
}

std::string Cache::expanded(const std::string& text, const std::string& folder, const std::string& label,
                            std::vector<std::string>& chain)
{
    std::istringstream lines(text);
    std::string result;
    for (std::string line; std::getline(lines, line);) {
        std::optional<IncludeLine> include = include_line(line);
        if (include) {
            fs::path path(include->path);
            if (path.is_relative())
                path = fs::path(folder) / path;
            std::string digest = file_digest(path.string(), label, chain);
            line = include->keyword + " sha256:" + digest;
            if (!include->section.empty())
                line += " " + include->section;
        }
        result += line + "\n";
    }
    return result;
}

std::string Cache::file_digest(const std::string& path, const std::string& included_from,
                               std::vector<std::string>& chain)
{
    std::error_code error;
    fs::path canonical = fs::canonical(path, error);
    if (error)
        throw Error(included_from + ": included file " + path + " does not exist");
    std::string name = canonical.string();

    auto known = digests_.find(name);
    if (known != digests_.end())
        return known->second;
    if (std::find(chain.begin(), chain.end(), name) != chain.end())
        throw Error(included_from + ": includes " + name + " within itself");

    chain.push_back(name);
    std::string digest = sha256_hex(expanded(read_file_text(name), canonical.parent_path().string(), name, chain));
    chain.pop_back();

    digests_[name] = digest;
    return digest;
}

std::string Cache::entry_path(const std::string& key) const
{
    return (fs::path(folder_) / (key + ".json")).string();
}

std::optional<RunResult> Cache::load(const std::string& key) const
{
    std::string path = entry_path(key);
    if (!fs::exists(path))
        return std::nullopt;

    RunResult result;
    try {
        json entry = json::parse(read_file_text(path));
        result.cpu_seconds = entry.at("cpu_seconds").get<double>();
        for (const auto& [name, value] : entry.at("values").items())
            result.values[name] = value.get<double>();
    } catch (const json::exception& error) {
        throw Error(path + ": unreadable cache entry (" + error.what() + "); remove it to run the deck again");
    }
    result.cached = true;
    return result;
}

void Cache::store(const std::string& key, const std::string& deck_name, const RunResult& result) const
{
    json entry;
    entry["deck"] = deck_name;
    entry["cpu_seconds"] = result.cpu_seconds;
    entry["values"] = result.values;

    // written aside and renamed, so that a reader never sees half an entry
    fs::create_directories(folder_);
    std::ostringstream suffix;
    suffix << std::this_thread::get_id();
    std::string path = entry_path(key);
    std::string partial = path + ".partial-" + suffix.str();
    {
        std::ofstream stream(partial);
        stream << entry.dump(1) << "\n";
        if (!stream)
            throw Error(partial + ": cannot write the cache entry");
    }
    fs::rename(partial, path);
}

}  // namespace arrivalcalc::bench
