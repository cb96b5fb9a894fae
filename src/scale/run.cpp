#include "scale/run.h"

#include <unistd.h>

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <nlohmann/json.hpp>

#include "char/kit.h"
#include "char/library.h"
#include "char/options.h"
#include "char/states.h"
#include "check/bound.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "scale/evaluate.h"
#include "sim/files.h"
#include "sim/progress.h"
#include "sim/run_root.h"
#include "scale/model_input.h"
#include "scale/plot.h"
#include "version/version.h"

namespace fs = std::filesystem;

namespace sileak::scale {
namespace {

// A target's values of one cell as corner_library reads char's: one result per state at that temperature.
struct Synthetic {
    chr::LeakageResult leakage;
    chr::CapResult caps;
};
Synthetic synthetic(const CellAtTemp& v) {
    Synthetic s;
    s.leakage.ok = s.caps.ok = true;
    for (auto& sv : v.states) {
        chr::StateResult st;
        st.state = sv.state;
        st.temp = v.temp;
        st.power = sv.power_w;
        for (double w : sv.held_w) {
            chr::Solve so;
            so.power = w;
            st.held.push_back(so);
        }
        st.written_level = sv.holder_level;
        s.leakage.states.push_back(st);
    }
    s.caps.by_temp[v.temp] = v.caps;
    return s;
}

std::string num(double x) { return liberty::fmt_number(x); }

// in the model's order, so that they add up to the entry's value as written
nlohmann::json components_json(const std::vector<ComponentValue>& components) {
    nlohmann::json out = nlohmann::json::array();
    for (auto& c : components) out.push_back({{"name", c.name}, {"power_w", c.power_w}});
    return out;
}

// Whether the file at `path` is a library that char wrote (its header says so).
bool written_by_char(const fs::path& path) {
    std::error_code ec;
    if (!fs::is_regular_file(path, ec)) return false;
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    if (!in) throw InputError(path.string() + " cannot be read, so whether sileak char wrote it is not known");
    return text.str().find("written by sileak char") != std::string::npos;
}

std::string read_bytes(const fs::path& p) {
    std::ifstream in(p, std::ios::binary);
    std::ostringstream ss;
    ss << in.rdbuf();
    if (!in) throw std::runtime_error("cannot read " + p.string());
    return ss.str();
}

}  // namespace

int run_scale(const ScaleOptions& opt) {
    const auto t0 = std::chrono::steady_clock::now();
    // Everything given is read and checked before anything is written (section 5): a refusal is exit 2.
    if (opt.out.empty()) throw InputError("--out is required");
    if (opt.temps.empty()) throw InputError("--temp names no temperature");
    const std::string model_file = (fs::path(opt.dir) / kModelFileName).string();
    const model::ModelFile m = read_checked_model(opt.dir, opt.pdk_root);
    if (m.library_base.empty()) throw InputError(model_file + ": library_base is empty");
    try {
        chr::check_temperatures(opt.temps, m.corner, m.vdd);
    } catch (const chr::InputError& e) {
        throw InputError(e.what());
    }

    // A corner that char characterised has its measured library. scale never stands in for it, nor
    // replaces a library of char's in --out.
    for (double t : opt.temps) {
        const std::string corner = chr::corner_name(m.corner, t, m.vdd);
        const std::string name = m.library_base + "__" + corner + ".lib";
        for (double c : m.temps)
            if (chr::corner_name(m.corner, c, m.vdd) == corner)
                throw InputError("--temp " + num(t) + ": corner " + corner + " was characterised at " + num(c) +
                                 " C, so char's library " + (fs::path(opt.dir) / name).string() +
                                 " holds its measured values; scale writes only temperatures that char did not run");
        if (written_by_char(fs::path(opt.out) / name))
            throw InputError("--out " + opt.out + " holds " + name + ", which sileak char wrote; scale does not replace "
                             "a measured library, so name another --out");
    }
    chr::Kit kit;
    liberty::Group kit_lib;
    std::map<std::string, chr::CellSpec> specs;
    try {
        kit = chr::resolve_kit(m.kit);
        kit_lib = liberty::parse_file(kit.header_liberty);
        for (auto& c : m.cells) {
            if (!c.ok) continue;
            specs[c.name] = chr::cell_from_kit(kit_lib, kit, c.name);
            if (specs[c.name].inputs != c.inputs)
                throw InputError(model_file + ": cell " + c.name + ": its inputs are not the kit's (" +
                                 chr::when_string(0, specs[c.name].inputs) + ")");
        }
    } catch (const chr::KitError& e) {
        throw InputError(model_file + ": " + e.what());
    }
    // The outputs, checked before anything is written; the folders are made only when the run writes.
    std::vector<std::string> out_names{"scale_results.json"}, plot_names;
    for (double t : opt.temps) out_names.push_back(m.library_base + "__" + chr::corner_name(m.corner, t, m.vdd) + ".lib");
    for (auto& c : m.cells)
        for (auto* ext : {".gp", ".png", ".gp.log"}) plot_names.push_back(c.name + ext);
    try {
        chr::check_out_folder(opt.out, "--out");
        chr::check_out_names(opt.out, out_names, "--out");
        if (!opt.plot.empty()) {
            chr::check_out_folder(opt.plot, "--plot");
            chr::check_out_names(opt.plot, plot_names, "--plot");
        }
    } catch (const chr::InputError& e) {
        throw InputError(e.what());
    }
    std::string gnuplot;
    std::map<std::string, DirectPoints> direct;
    if (!opt.plot.empty()) {
        gnuplot = find_gnuplot();
        if (gnuplot.empty())
            throw InputError("--plot needs gnuplot (Debian's gnuplot-nox; scripts/setup.sh installs it), "
                             "and there is none on PATH");
        if (!opt.check_json.empty()) direct = read_check_json(opt.check_json, m.netlist_kind);
    }

    // The model at each target. A cell whose model failed in char's fit is left out everywhere; one whose
    // model gives no leakage power at a target is left out there.
    const double models_max = chr::CornerData{}.models_max_temp;
    std::vector<std::pair<std::string, std::string>> failed;     // cell, reason: left out of every library
    std::map<double, std::vector<std::pair<std::string, std::string>>> failed_at;  // further, per target
    std::map<std::string, std::vector<CellAtTemp>> values;      // ok cells: one per target it was written at
    // Cells that the list of unmet figures names left out (sileak:left-out:KIND:CELL, with their measured
    // error and temperature, DR16) are left out of every library on purpose: no failure of this run.
    std::vector<std::pair<std::string, std::string>> excused;
    std::vector<check::LeftOut> rows;
    if (!opt.pending.empty()) {
        try {
            rows = check::read_left_out(opt.pending);
        } catch (const std::exception& e) {
            throw InputError(e.what());
        }
    }
    auto row_for = [&](const std::string& cell) -> const check::LeftOut* {
        for (auto& r : rows)
            if (r.kind == m.netlist_kind && (r.cell == cell || "sky130_fd_sc_hd__" + r.cell == cell)) return &r;
        return nullptr;
    };
    for (auto& c : m.cells) {
        if (const check::LeftOut* r = row_for(c.name)) {
            excused.emplace_back(c.name, "named left out in " + opt.pending + ":" + std::to_string(r->line) + ": " + r->reason);
            continue;
        }
        if (!c.ok) {
            failed.emplace_back(c.name, c.error);
            continue;
        }
        auto& v = values[c.name];
        for (double t : opt.temps) {
            try {
                v.push_back(evaluate_cell(c, m.vdd, m.temps, t));
            } catch (const model::FitError& e) {
                failed_at[t].emplace_back(c.name, e.what());
            } catch (const ModelError& e) {
                throw InputError(model_file + ": " + e.what());
            }
        }
    }
    for (auto& [cell, why] : failed) std::cerr << "sileak scale: LEFT OUT " << cell << ": its model failed: " << why << "\n";
    for (auto& [t, list] : failed_at)
        for (auto& [cell, why] : list) std::cerr << "sileak scale: LEFT OUT " << cell << " at " << num(t) << " C: " << why << "\n";

    nlohmann::json rj;
    rj["sileak"] = sileak::version::stamp();
    rj["command"] = opt.command_line;
    rj["model_file"] = model_file;
    rj["model_command"] = m.command;
    rj["kit"] = m.kit;
    rj["netlist_kind"] = m.netlist_kind;
    rj["corner"] = m.corner;
    rj["vdd"] = m.vdd;
    rj["models"] = {{"lib", m.models_lib}, {"section", m.models_section}, {"sha256", m.models_sha256}};
    rj["characterised_temps"] = m.temps;
    rj["targets"] = opt.temps;
    rj["ngspice_runs"] = 0;
    rj["cells"] = nlohmann::json::object();
    rj["libraries"] = nlohmann::json::array();
    rj["extrapolation"] = nlohmann::json::array();

    const std::string made_from = "the temperature model fitted to char's runs at " + temps_list(m.temps) + " C";
    std::vector<std::pair<fs::path, std::string>> files;
    struct Built {
        std::string name;
        size_t cells;
        double temp, seconds;
    };
    std::vector<Built> built;  // for the progress lines
    int status = 0;
    for (size_t k = 0; k < opt.temps.size(); ++k) {
        const auto started = std::chrono::steady_clock::now();
        const double t = opt.temps[k];
        const Extrapolation x = extrapolation(t, m.temps, models_max);
        rj["extrapolation"].push_back({{"temp", t}, {"device_models", x.device_models}, {"fit", x.fit}, {"notes", x.notes}});
        for (auto& n : x.notes) std::cerr << "sileak scale: note: " << n << "\n";

        chr::CornerData cd;
        cd.process = m.corner;
        cd.temp = t;
        cd.vdd = m.vdd;
        cd.corner = chr::corner_name(m.corner, t, m.vdd);
        cd.run = opt.command_line + "; the model's run: " + m.command;
        cd.models = m.models_lib + ", section " + m.models_section + " (include tree SHA-256 " + m.models_sha256 + ")";
        cd.written_by = "sileak scale from " + made_from;
        cd.origin = {"scale", m.netlist_kind, t, model_file, m.temps};
        cd.left_out_why = "its temperature model failed";
        cd.left_out = failed;
        cd.excused = excused;
        if (failed_at.count(t))
            for (auto& f : failed_at.at(t)) cd.left_out.push_back(f);
        if (x.fit) cd.notes.push_back("EXTRAPOLATED: " + x.notes.back());

        std::vector<Synthetic> own;  // what the CellData point at, kept until the library is built
        own.reserve(values.size());
        std::vector<chr::CellData> cells;
        for (auto& c : m.cells) {
            auto it = values.find(c.name);
            if (it == values.end()) continue;
            const CellAtTemp* v = nullptr;
            for (auto& a : it->second)
                if (a.temp == t) v = &a;
            if (!v) continue;
            own.push_back(synthetic(*v));
            chr::CellData cdata{specs.at(c.name), &own.back().leakage, &own.back().caps, m.netlist_kind, {}};
            cdata.notes.push_back("written by sileak scale: each state vdd x the sum of its fitted laws at " + num(t) +
                                  " C, from " + made_from);
            cdata.notes.push_back("pin capacitance, rise_capacitance and fall_capacitance: each the least-squares line "
                                  "in temperature through char's written values at " + temps_list(m.temps) + " C");
            for (auto& n : x.notes) cdata.notes.push_back("EXTRAPOLATED: " + n);
            cells.push_back(cdata);

            auto& cj = rj["cells"][c.name];
            nlohmann::json tj = {{"temp", t}, {"cell_leakage_power_w", v->mean_w}, {"states", nlohmann::json::array()}};
            for (auto& sv : v->states) {
                nlohmann::json sj = {{"state", sv.state}, {"when", sv.when}, {"power_w", sv.power_w},
                                     {"components", components_json(sv.components)}};
                if (sv.holder_level >= 0) {
                    sj["holder_level"] = sv.holder_level;
                    sj["held_w"] = sv.held_w;
                    sj["held_components"] = nlohmann::json::array();
                    for (auto& level : sv.held_components) sj["held_components"].push_back(components_json(level));
                }
                tj["states"].push_back(sj);
            }
            for (auto& [pin, pc] : v->caps)
                tj["capacitance"][pin] = {{"rise_f", pc.rise}, {"fall_f", pc.fall}, {"capacitance_f", pc.capacitance}};
            tj["notes"] = x.notes;
            cj["netlist"] = c.netlist;
            cj["temps"].push_back(tj);
        }
        const std::string name = m.library_base + "__" + cd.corner;
        if (cells.empty()) {
            // a library that would hold no cell is not written (DR16)
            std::cerr << "sileak scale: no cell to write at " << num(t) << " C, so " << name << ".lib is not written\n";
            status = 1;
            continue;
        }
        files.emplace_back(fs::path(opt.out) / (name + ".lib"), liberty::write(chr::corner_library(kit_lib, name, cd, cells)));
        rj["libraries"].push_back(files.back().first.string());
        built.push_back({name + ".lib", cells.size(), t,
                         std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()});
    }
    rj["left_out"] = nlohmann::json::array();
    for (auto& [cell, why] : failed) rj["left_out"].push_back({{"cell", cell}, {"reason", why}, {"temps", opt.temps}});
    for (auto& [cell, why] : excused)
        rj["left_out"].push_back({{"cell", cell}, {"reason", why}, {"temps", opt.temps}, {"on_pending", true}});
    for (auto& [cell, why] : excused) std::cerr << "sileak scale: left out " << cell << ": " << why << "\n";
    for (auto& [t, list] : failed_at)
        for (auto& [cell, why] : list) rj["left_out"].push_back({{"cell", cell}, {"reason", why}, {"temps", {t}}});

    // The plots, drawn in this run's own folder (outside --plot) and written with the libraries; one that
    // cannot be drawn fails the run.
    rj["plots"] = nlohmann::json::array();
    std::unique_ptr<sim::RunRoot> scratch;
    if (!opt.plot.empty()) scratch = std::make_unique<sim::RunRoot>();
    if (!opt.plot.empty())
        for (auto& c : m.cells) {
            auto it = values.find(c.name);
            if (it == values.end()) continue;
            const std::string script = c.name + ".gp", png = c.name + ".png", log = script + ".log";
            auto d = direct.find(c.name);
            const std::string text = plot_script(m, c, it->second, d == direct.end() ? nullptr : &d->second, png, model_file);
            {
                std::ofstream o(fs::path(scratch->path()) / script);
                o << text;
                if (!o) throw std::runtime_error("cannot write " + (fs::path(scratch->path()) / script).string());
            }
            files.emplace_back(fs::path(opt.plot) / script, text);
            try {
                draw(gnuplot, scratch->path(), script, png, opt.plot);
                files.emplace_back(fs::path(opt.plot) / png, read_bytes(fs::path(scratch->path()) / png));
                rj["plots"].push_back((fs::path(opt.plot) / png).string());
            } catch (const PlotError& e) {
                std::cerr << "sileak scale: PLOT FAILED " << e.what() << "\n";
                rj["plot_failures"].push_back(std::string(e.what()));
                status = 1;
            }
            // gnuplot's log is kept only when it said something (draw removes it otherwise)
            if (fs::exists(fs::path(scratch->path()) / log))
                files.emplace_back(fs::path(opt.plot) / log, read_bytes(fs::path(scratch->path()) / log));
        }

    const double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    rj["seconds"] = secs;
    files.emplace_back(fs::path(opt.out) / "scale_results.json", rj.dump(1) + "\n");
    std::vector<fs::path> folders{opt.out};
    if (!opt.plot.empty()) folders.emplace_back(opt.plot);
    sim::write_by_rename(files, folders);
    for (auto& [f, text] : files)
        if (f.extension() == ".lib") std::cout << f.string() << "\n";
    std::cout.flush();
    if (!opt.quiet)
        for (size_t k = 0; k < built.size(); ++k)
            sim::print_line(sim::library_line("scale", built[k].name, m.netlist_kind, built[k].cells, built[k].temp, k + 1,
                                              built.size(), built[k].seconds));

    if (!failed.empty() || !failed_at.empty()) {
        std::cerr << "sileak scale: left out:";
        for (auto& f : failed) std::cerr << " " << f.first;
        for (auto& [t, list] : failed_at)
            for (auto& f : list) std::cerr << " " << f.first << " (at " << num(t) << " C)";
        std::cerr << "\n";
        status = 1;
    }
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    if (!opt.quiet) sim::print_line(sim::libraries_summary_line("scale", built.size(), m.cells.size(), model_file, wall));
    return status;
}

}  // namespace sileak::scale
