#include "libops/commands.h"

#include <sstream>

#include "libops/diff.h"
#include "libops/error.h"
#include "libops/merge.h"
#include "libops/output.h"
#include "libops/subset.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace sileak::libops {

namespace {

std::vector<std::string> split_commas(const std::string& s) {
    std::vector<std::string> v;
    std::stringstream ss(s);
    std::string t;
    while (std::getline(ss, t, ',')) {
        size_t b = t.find_first_not_of(" \t"), e = t.find_last_not_of(" \t");
        if (b == std::string::npos) throw LibopsError("an empty name in the cell list '" + s + "'");
        v.push_back(t.substr(b, e - b + 1));
    }
    return v;
}

// Exit status 2 for every refusal: nothing these commands refuse is a failed cell, state or check
// (section 5, exit statuses).
constexpr int kRefused = 2;

template <class F>
int guarded(const char* cmd, std::ostream& err, F&& f) {
    try {
        return f();
    } catch (const std::exception& e) {
        err << "sileak " << cmd << ": error: " << e.what() << "\n";
        return kRefused;
    }
}

// A library read for the command, its reader's notes (a byte-order mark) printed.
liberty::Group read_library(const char* cmd, const std::string& path, std::ostream& err) {
    liberty::Group lib = liberty::parse_file(path);
    for (auto& n : lib.notes) err << "sileak " << cmd << ": note: " << n << "\n";
    return lib;
}

}  // namespace

int merge_command(const MergeOptions& o, std::ostream& out, std::ostream& err) {
    return guarded("merge", err, [&] {
        if (o.out.empty()) throw LibopsError("no output file (-o)");
        int prefer = -1;
        std::vector<MergeInput> inputs;
        for (size_t i = 0; i < o.inputs.size(); ++i) {
            inputs.push_back(MergeInput{o.inputs[i], read_library("merge", o.inputs[i], err)});
            if (!o.prefer.empty() && prefer < 0 && same_path(o.prefer, o.inputs[i])) prefer = static_cast<int>(i);
        }
        if (!o.prefer.empty() && prefer < 0) throw LibopsError("--prefer " + o.prefer + " is not one of the inputs");
        auto outs = merge(inputs, o.out, prefer);
        std::vector<std::pair<std::string, std::string>> files;
        for (const auto& m : outs) files.emplace_back(m.path, liberty::write(m.lib));
        write_all_or_nothing(files);
        for (const auto& m : outs) out << m.path << "\n";
        return 0;
    });
}

int subset_command(const SubsetOptions& o, std::ostream& out, std::ostream& err) {
    return guarded("subset", err, [&] {
        auto lib = read_library("subset", o.input, err);
        std::string text = liberty::write(subset(lib, split_commas(o.cells), o.input));
        if (o.out.empty()) {
            out << text;
            return 0;
        }
        if (same_path(o.out, o.input)) throw LibopsError("-o " + o.out + " would overwrite the input");
        write_all_or_nothing({{o.out, text}});
        return 0;
    });
}

int diff_command(const DiffOptions& o, std::ostream& out, std::ostream& err) {
    return guarded("diff", err, [&] {
        auto a = read_library("diff", o.a, err);
        std::string b_path = resolve_library(o.b, o.pdk_root);
        auto b = read_library("diff", b_path, err);
        DiffResult r = diff(a, o.a, b, b_path);
        std::string text = diff_text(r);
        if (!o.csv.empty()) write_all_or_nothing({{o.csv, diff_csv(r)}});
        out << text;
        return 0;
    });
}

}  // namespace sileak::libops
