#include "scale/plot.h"

#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>

#include "liberty/writer.h"
#include "scale/model_input.h"
#include "sim/ngspice.h"

namespace fs = std::filesystem;

namespace sileak::scale {
namespace {

std::string g(double x) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6g", x);
    return b;
}

std::string entry_title(const model::StateEntry& e) {
    if (e.holder_level < 0) return e.when;
    return e.when + (e.holder_level ? ", output held at vdd" : ", output held at 0 V");
}

// gnuplot's double-quoted strings take backslash escapes; a when holds none, a path might.
std::string gp_quoted(const std::string& s) {
    std::string o = "\"";
    for (char c : s) {
        if (c == '"' || c == '\\') o += '\\';
        o += c;
    }
    return o + "\"";
}

}  // namespace

std::map<std::string, DirectPoints> read_check_json(const std::string& file, const std::string& netlist_kind) {
    std::ifstream in(file);
    if (!in) throw InputError(file + ": cannot read check's JSON (--check-json)");
    std::stringstream ss;
    ss << in.rdbuf();
    auto j = nlohmann::json::parse(ss.str(), nullptr, false);
    if (j.is_discarded() || !j.is_object()) throw InputError(file + ": not a JSON object (a garbled check JSON)");
    std::map<std::string, DirectPoints> out;
    try {
        const std::string kind = j.at("netlist_kind").get<std::string>();
        if (kind != netlist_kind)
            throw InputError(file + ": check ran on the " + kind + " netlist, the model is of the " + netlist_kind + " one");
        if (!j.contains("cells")) return out;
        for (auto& cj : j.at("cells")) {
            if (!cj.contains("states")) continue;  // a cell excused or missing: no direct points
            const double t = cj.at("temp").get<double>();
            auto& pts = out[cj.at("cell").get<std::string>()];
            for (auto& sj : cj.at("states")) {
                const std::string when = sj.at("when").get<std::string>();
                if (sj.contains("held_w")) {
                    auto held = sj.at("held_w").get<std::vector<double>>();
                    for (size_t k = 0; k < held.size(); ++k) pts[{when, static_cast<int>(k)}].push_back({t, held[k]});
                } else {
                    pts[{when, -1}].push_back({t, sj.at("direct_w").get<double>()});
                }
            }
        }
    } catch (const nlohmann::json::exception& e) {
        throw InputError(file + ": not check's JSON: " + e.what());
    }
    return out;
}

std::string plot_script(const model::ModelFile& m, const model::CellModel& c, const std::vector<CellAtTemp>& scaled,
                        const DirectPoints* direct, const std::string& png_name, const std::string& model_file) {
    // the curve spans the characterised temperatures, the targets and check's points, 1 C a step
    double lo = *std::min_element(m.temps.begin(), m.temps.end());
    double hi = *std::max_element(m.temps.begin(), m.temps.end());
    for (auto& s : scaled) lo = std::min(lo, s.temp), hi = std::max(hi, s.temp);
    if (direct)
        for (auto& [key, pts] : *direct)
            for (auto& p : pts) lo = std::min(lo, p.first), hi = std::max(hi, p.first);
    lo = std::floor(lo - 5), hi = std::ceil(hi + 5);

    std::ostringstream o;
    o << "# Leakage of " << c.name << " against temperature, written by sileak scale from " << model_file << "\n"
      << "# (char's points, the model's curve, scale's targets" << (direct ? ", check's direct points" : "")
      << "). Run: gnuplot " << fs::path(png_name).replace_extension(".gp").string() << "\n"
      << "set terminal png size 1200,800\n"
      << "set output " << gp_quoted(png_name) << "\n"
      << "set title " << gp_quoted(c.name + " (" + m.netlist_kind + "), leakage power per state") << " noenhanced\n"
      << "set xlabel \"temperature (C)\"\nset ylabel \"leakage power (pW)\"\nset logscale y\nset grid\n"
      << "set key outside right top noenhanced\n"
      << "set xrange [" << g(lo) << ":" << g(hi) << "]\n"
      << "set arrow from 125, graph 0 to 125, graph 1 nohead dashtype 2\n"
      << "set label \"device models' range ends (125 C)\" at 125, graph 0.97 right offset -1,0\n";
    const double pw = m.vdd * 1e12;  // char's points in A (power-equivalent), plotted in pW
    std::vector<std::string> plots;
    for (size_t k = 0; k < c.states.size(); ++k) {
        const auto& e = c.states[k];
        const std::string title = entry_title(e);
        const int colour = static_cast<int>(k) + 1;
        o << "$model" << k << " << EOD\n";
        for (double t = lo; t <= hi + 1e-9; t += 1) {
            const double v = evaluate_entry(e, m.vdd, t).power_w * 1e12;
            if (v > 0) o << g(t) << " " << g(v) << "\n";
        }
        o << "EOD\n$char" << k << " << EOD\n";
        for (size_t i = 0; i < e.model.temps.size() && i < e.model.measured.size(); ++i)
            if (e.model.measured[i] > 0) o << g(e.model.temps[i]) << " " << g(e.model.measured[i] * pw) << "\n";
        o << "EOD\n$scale" << k << " << EOD\n";
        for (auto& s : scaled)
            for (auto& sv : s.states)
                if (sv.state == e.state) {
                    const double w = e.holder_level < 0 ? sv.power_w : sv.held_w.at(static_cast<size_t>(e.holder_level));
                    if (w > 0) o << g(s.temp) << " " << g(w * 1e12) << "\n";
                }
        o << "EOD\n";
        plots.push_back("$model" + std::to_string(k) + " with lines linecolor " + std::to_string(colour) + " title " +
                        gp_quoted(title + ": model"));
        plots.push_back("$char" + std::to_string(k) + " with points pointtype 7 linecolor " + std::to_string(colour) +
                        " title " + gp_quoted(title + ": char"));
        plots.push_back("$scale" + std::to_string(k) + " with points pointtype 4 pointsize 2 linecolor " +
                        std::to_string(colour) + " title " + gp_quoted(title + ": scale"));
        if (direct) {
            auto it = direct->find({e.when, e.holder_level});
            if (it != direct->end()) {
                o << "$check" << k << " << EOD\n";
                for (auto& p : it->second)
                    if (p.second > 0) o << g(p.first) << " " << g(p.second * 1e12) << "\n";
                o << "EOD\n";
                plots.push_back("$check" + std::to_string(k) + " with points pointtype 2 pointsize 2 linecolor " +
                                std::to_string(colour) + " title " + gp_quoted(title + ": check (direct)"));
            }
        }
    }
    o << "plot ";
    for (size_t i = 0; i < plots.size(); ++i) o << (i ? ", \\\n     " : "") << plots[i];
    o << "\n";
    return o.str();
}

std::string find_gnuplot() {
    const char* path = std::getenv("PATH");
    std::stringstream ss(path ? path : "");
    std::string d;
    while (std::getline(ss, d, ':')) {
        if (d.empty()) continue;
        fs::path p = fs::path(d) / "gnuplot";
        if (::access(p.c_str(), X_OK) == 0) return p.string();
    }
    return "";
}

void draw(const std::string& gnuplot, const std::string& dir, const std::string& script, const std::string& png,
          const std::string& shown_dir) {
    const fs::path log = fs::path(dir) / (script + ".log");
    const fs::path out = fs::path(dir) / png;
    std::error_code ec;
    fs::remove(out, ec);
    // A tracked child, so that a stop ends it. HOME is its own folder because gnuplot 6.0 dies of SIGSEGV
    // when HOME is set but empty, as it is in CI's runs.
    const sim::RunResult r =
        sim::run_child({"gnuplot", {gnuplot, script}, dir, log.string(), false, {"HOME=" + fs::absolute(dir).string()}});
    if (r.stopped) sim::wait_for_stop();
    if (r.exit_code < 0) throw PlotError("cannot start gnuplot for " + script + ": " + r.err);
    std::string said;
    {
        std::ifstream in(log);
        std::string line;
        for (int n = 0; n < 5 && std::getline(in, line); ++n) said += (said.empty() ? "" : " | ") + line;
    }
    const bool ran = r.exit_code == 0;
    if (!ran || !fs::is_regular_file(out, ec) || fs::file_size(out, ec) == 0)
        throw PlotError((fs::path(shown_dir) / script).string() + ": gnuplot " +
                        (ran ? "wrote no " + png : "exit status " + std::to_string(r.signal ? -1 : r.exit_code)) +
                        (said.empty() ? "" : ": " + said));
    // gnuplot's log is kept only when it said something: a warning is worth reading
    if (said.empty()) fs::remove(log, ec);
}

}  // namespace sileak::scale
