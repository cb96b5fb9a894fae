#pragma once
#include <string>

namespace sileak::sim {

struct CacheEntry {
    std::string key;
    std::string ngspice_version;
    std::string out;
};

// lookup deletes a rejected entry
struct CacheLookup {
    enum class Status { miss, hit, rejected };
    Status status = Status::miss;
    CacheEntry entry;
    std::string path;
    std::string reason;
    std::string delete_error;
    bool hit() const { return status == Status::hit; }
    bool rejected() const { return status == Status::rejected; }
    std::string message() const;
};

class Cache {
public:
    Cache() = default;
    explicit Cache(std::string folder);
    bool enabled() const { return !folder_.empty(); }
    const std::string& folder() const { return folder_; }
    std::string path_for(const std::string& key) const;
    // another ngspice version's entry is a plain miss and stays until a store replaces it
    CacheLookup lookup(const std::string& key, const std::string& version) const;
    void store(const CacheEntry& e) const;
    std::string remove(const std::string& key) const;
    // call before any run
    void check_writable() const;

private:
    std::string folder_;
};

// ${XDG_CACHE_HOME:-$HOME/.cache}/sileak, or empty
std::string default_cache_folder();

}  // namespace sileak::sim
