#pragma once
#include <string>
#include <vector>

namespace sileak::sim {

// PARENT/sileak-run.XXXXXX, failed decks kept
class RunRoot {
public:
    explicit RunRoot(const std::string& parent = "");
    ~RunRoot();
    RunRoot(const RunRoot&) = delete;
    RunRoot& operator=(const RunRoot&) = delete;
    const std::string& path() const { return path_; }

private:
    std::string path_;
};

std::string worker_folder(const std::string& root, int k);

// kept folder ROOT/failed-<job>
std::string keep_failed(const std::string& root, const std::string& from, const std::string& job_name,
                        const std::vector<std::string>& files = {});

}  // namespace sileak::sim
