#include "char/run.h"

#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>
#include <set>

#include "char/capacitance.h"
#include "char/kit.h"
#include "char/leakage.h"
#include "char/library.h"
#include "char/options.h"
#include "char/states.h"
#include "char/temperature_model.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "sim/files.h"
#include "sim/hash.h"
#include "sim/models.h"
#include "sim/ngspice.h"
#include "sim/pool.h"
#include "sim/progress.h"
#include "spice/netlist.h"
#include "version/version.h"

namespace fs = std::filesystem;

namespace sileak::chr {

int run_char(const CharOptions& opt) {
    auto t0 = std::chrono::steady_clock::now();
    // Everything given is read and checked before any simulation (section 5): a refusal is exit 2.
    if (opt.out.empty()) throw InputError("--out is required");
    check_vdd(opt.vdd);
    check_temperatures(opt.temps, opt.corner, opt.vdd);
    if (opt.workers < 1) throw InputError("-j " + std::to_string(opt.workers) + ": at least one worker");
    Kit kit = resolve_kit(opt.kit);
    liberty::Group kit_lib = liberty::parse_file(kit.header_liberty);
    if (!fs::exists(opt.netlist)) throw spice::NetlistError("netlist not found: " + opt.netlist);
    const std::string kind =
        !opt.netlist_kind.empty() ? opt.netlist_kind : (fs::is_directory(opt.netlist) ? "extracted" : "plain");
    if (kind != "plain" && kind != "extracted") throw InputError("--netlist-kind " + kind + ": plain or extracted");
    if (opt.library_set) check_library_set(*opt.library_set);

    const auto given = read_cell_list(opt.cells);
    std::vector<std::string> full;
    for (auto& c : given) full.push_back(kit.full_name(c));
    check_distinct_cells(given, full);
    std::vector<CellSpec> specs;
    std::vector<spice::Subckt> nets;
    std::vector<std::string> net_sha;
    for (auto& f : full) {
        specs.push_back(cell_from_kit(kit_lib, kit, f));
        nets.push_back(spice::read_cell(opt.netlist, f));
        net_sha.push_back(sim::sha256_file(nets.back().source));
    }
    sim::ModelTree models = sim::resolve_models(kit.model_lib, opt.corner);
    // Each deck includes the section cut to its own devices; a device the models lack fails at its deck.
    sim::DeviceModels device_models = open_device_models(kit.model_lib, models);
    const std::string models_text = shown_path(kit.model_lib) + ", section " + opt.corner + " (include tree of " +
                                    std::to_string(models.files.size()) + " files, SHA-256 " + models.sha256 + ")";
    // Every output is checked before any deck runs; the folder is made only when the run writes. Each
    // netlist kind and library set has its own library name, so OpenSTA can load them in one session
    // (section 2, fact 11). The name goes into no deck, so a cell shared by two sets hits the cache.
    const std::string libname =
        "sileak_" + kit.library + "_" + (opt.library_set ? *opt.library_set + "_" : std::string()) + kind;
    std::vector<std::string> out_names{"char_results.json", "leakage_model.json"};
    for (double t : opt.temps) out_names.push_back(libname + "__" + corner_name(opt.corner, t, opt.vdd) + ".lib");
    check_out_folder(opt.out);
    check_out_names(opt.out, out_names);

    std::vector<DeckContext> ctx;
    std::vector<LeakageDeck> leak_decks;
    std::vector<sim::Job> jobs;
    std::vector<std::string> refused(specs.size());  // why a cell gets no decks
    std::vector<size_t> first_job(specs.size());      // its leakage job; the capacitance job follows
    ctx.reserve(specs.size());
    leak_decks.reserve(specs.size());
    for (size_t i = 0; i < specs.size(); ++i) {
        ctx.push_back({kind, nets[i].source, net_sha[i], shown_path(kit.model_lib), opt.corner, models.sha256, opt.vdd,
                       opt.temps});
        first_job[i] = jobs.size();
        leak_decks.push_back(refused[i].empty() ? leakage_deck(specs[i], nets[i], ctx[i]) : LeakageDeck{});
        if (!refused[i].empty()) continue;
        // Each result is judged by the op checks before it is used or stored; a cached one that fails them
        // is deleted and its deck runs once more (section 5).
        const CellSpec* spec = &specs[i];
        const LeakageDeck* deck = &leak_decks[i];
        const DeckContext* c = &ctx[i];
        jobs.push_back({specs[i].name + " leakage (" + kind + ")", leak_decks[i].text,
                        [spec, deck, c](const std::string& out) { return read_leakage(out, *spec, *deck, *c).error; }});
        jobs.back().states = state_count(specs[i].inputs.size());
        jobs.back().temps = opt.temps.size();
        jobs.push_back({specs[i].name + " capacitance (" + kind + ")", capacitance_deck(specs[i], nets[i], ctx[i]),
                        [spec, c](const std::string& out) { return read_capacitance(out, *spec, *c).error; }});
        jobs.back().states = capacitance_pins(specs[i]).size();
        jobs.back().temps = opt.temps.size();
    }
    for (auto& j : jobs) device_models.check(j);
    sim::Cache cache = open_cache(opt.cache, opt.no_cache);
    sim::RunRoot runs;  // this run's own folders, outside --out; removed at the end but for failed decks
    device_models.set_folder(models_folder(cache, runs.path()));
    for (auto& j : jobs) device_models.bind(j);
    const std::string version = sim::ngspice_version();
    sim::PoolOptions po;
    po.workers = opt.workers;
    po.run_root = runs.path();
    if (!opt.quiet) po.finished = sim::deck_printer("char");
    auto results = sim::run_jobs(jobs, po, cache, version);

    std::vector<LeakageResult> leak(specs.size());
    std::vector<CapResult> caps(specs.size());
    std::vector<std::pair<std::string, std::string>> failed;  // cell, reason
    for (auto& r : results)
    {
        if (!r.cache_note.empty()) std::cerr << "sileak char: " << r.cache_note << "\n";
        if (!r.warning.empty()) std::cerr << "sileak char: warning: " << r.warning << "\n";
    }
    for (size_t i = 0; i < specs.size(); ++i) {
        if (!refused[i].empty()) {
            leak[i].error = refused[i];
        } else {
            // A run that the op checks refused still printed its states: they are read for the results file.
            auto& rl = results[first_job[i]];
            auto& rc = results[first_job[i] + 1];
            if (!rl.out.empty()) leak[i] = read_leakage(rl.out, specs[i], leak_decks[i], ctx[i]);
            if (!rl.ok) leak[i].ok = false, leak[i].error = rl.error;
            if (!rc.out.empty()) caps[i] = read_capacitance(rc.out, specs[i], ctx[i]);
            if (!rc.ok) caps[i].ok = false, caps[i].error = rc.error;
        }
        if (!leak[i].ok || !caps[i].ok) {
            failed.emplace_back(specs[i].name, !leak[i].ok ? leak[i].error : caps[i].error);
            std::cerr << "sileak char: FAILED " << specs[i].name << ": " << failed.back().second << "\n";
        }
    }

    nlohmann::json rj;
    rj["sileak"] = sileak::version::stamp();
    rj["command"] = opt.command_line;
    rj["kit"] = kit.name;
    rj["corner"] = opt.corner;
    rj["vdd"] = opt.vdd;
    rj["netlist"] = shown_path(opt.netlist);
    rj["netlist_kind"] = kind;
    rj["ngspice"] = version;
    rj["models"] = {{"lib", shown_path(kit.model_lib)}, {"section", opt.corner}, {"sha256", models.sha256},
                    {"files", models.files.size()}};
    rj["temps"] = opt.temps;
    // DR5: every corner above 125 C extrapolates the device models; the report says so, with the range.
    const double models_max = CornerData{}.models_max_temp;
    rj["extrapolated_temps"] = nlohmann::json::array();
    for (double t : opt.temps)
        if (t > models_max) {
            rj["extrapolated_temps"].push_back(t);
            std::cerr << "sileak char: note: " << t << " C lies above " << models_max
                      << " C: the device models are extrapolated there\n";
        }
    for (size_t i = 0; i < specs.size(); ++i) {
        nlohmann::json cj;
        cj["netlist"] = shown_path(nets[i].source);
        cj["netlist_sha256"] = net_sha[i];
        cj["inputs"] = specs[i].inputs;
        cj["stages"] = leak_decks[i].stage_count;
        cj["ok"] = leak[i].ok && caps[i].ok;
        cj["error"] = !leak[i].ok ? leak[i].error : caps[i].error;
        if (refused[i].empty()) {
            cj["leakage_deck_sha256"] = results[first_job[i]].key;
            cj["capacitance_deck_sha256"] = results[first_job[i] + 1].key;
            for (size_t k : {first_job[i], first_job[i] + 1})
                if (!results[k].kept.empty()) cj["kept_run_folders"].push_back(results[k].kept);
        }
        auto solve_json = [&](const Solve& so, double temp) {
            const Components c = components_of(so, opt.vdd);
            // each stage's N from this solve's nudge; null where the stage gives none
            nlohmann::json nudge_n = nlohmann::json::array();
            for (int k = 0; k < leak_decks[i].stage_count; ++k) {
                const double n = solve_n(so, k, temp, opt.vdd);
                nudge_n.push_back(n > 0 ? nlohmann::json(n) : nlohmann::json());
            }
            return nlohmann::json{{"power_w", so.power},
                                  {"components_a", {{"channel", c.channel}, {"junction", c.junction}, {"gidl", c.gidl}, {"fed_junction", c.fed},
                                                    {"gate", c.gate}, {"other", c.other}}},
                                  {"nudge_n", nudge_n},
                                  {"power_gmin_1e-15_w", so.power_gmin_high},
                                  {"gmin_share", so.power != 0 ? (so.power_gmin_high - so.power) / so.power : 0.0},
                                  {"kcl_a", so.kcl},
                                  {"ok", so.verdict.ok},
                                  {"reason", so.verdict.reason},
                                  {"currents_a", so.currents}};
        };
        for (auto& st : leak[i].states) {
            auto sj = solve_json(st, st.temp);
            sj["state"] = st.state;
            sj["when"] = when_string(st.state, specs[i].inputs);
            sj["temp"] = st.temp;
            if (st.written_level >= 0) {
                // a disabled three-state state: both holder levels, the holder's share, which is written (DR2)
                sj["ok"] = st.verdict.ok;
                sj["reason"] = st.verdict.reason;
                sj["held_output"] = leak_decks[i].held_output;
                sj["written_holder_v"] = st.written_level ? opt.vdd : 0.0;
                for (size_t k = 0; k < st.held.size(); ++k) {
                    auto hj = solve_json(st.held[k], st.temp);
                    hj["holder_v"] = k ? opt.vdd : 0.0;
                    hj["holder_power_w"] = st.held[k].holder_power;
                    hj["holder_share"] = st.held[k].power != 0 ? st.held[k].holder_power / st.held[k].power : 0.0;
                    sj["held"].push_back(hj);
                }
            }
            cj["states"].push_back(sj);
        }
        // P4: the lowest- and the highest-leakage state per temperature, printed and kept
        if (leak[i].ok)
            for (double t : opt.temps) {
                const Dominant d = dominant_states(leak[i], t);
                const auto& in = specs[i].inputs;
                cj["dominant"].push_back({{"temp", t},
                                          {"highest", when_string(d.highest, in)},
                                          {"highest_w", d.highest_w},
                                          {"lowest", when_string(d.lowest, in)},
                                          {"lowest_w", d.lowest_w},
                                          {"ratio", d.ratio()}});
                std::cerr << "sileak char: " << specs[i].name << " (" << kind << ") at " << t << " C: highest "
                          << when_string(d.highest, in) << " " << d.highest_w * 1e12 << " pW, lowest "
                          << when_string(d.lowest, in) << " " << d.lowest_w * 1e12 << " pW, ratio " << d.ratio()
                          << "\n";
            }
        // written values first, then every side state and the one each written value came from
        for (auto& [t, pins] : caps[i].states)
            for (auto& cp : capacitance_pins(specs[i])) {
                auto it = pins.find(cp.pin);
                if (it == pins.end()) continue;
                const PinStates& ps = it->second;
                const PinCap& w = ps.written.value;
                nlohmann::json pj = {{"temp", t},
                                     {"pin", cp.pin},
                                     {"rise_f", w.rise},
                                     {"fall_f", w.fall},
                                     {"capacitance_f", w.capacitance},
                                     {"rise_state", cp.whens[ps.written.rise_state]},
                                     {"fall_state", cp.whens[ps.written.fall_state]},
                                     {"capacitance_state", cp.whens[ps.written.capacitance_state]},
                                     {"three_state_output", cp.output},
                                     {"sensitized", cp.sensitized},
                                     {"states", nlohmann::json::array()}};
                for (size_t k = 0; k < ps.states.size(); ++k)
                    pj["states"].push_back({{"when", cp.whens[k]},
                                            {"rise_f", ps.states[k].rise},
                                            {"fall_f", ps.states[k].fall},
                                            {"capacitance_f", ps.states[k].capacitance}});
                cj["capacitance"].push_back(pj);
            }
        rj["cells"][specs[i].name] = cj;
    }

    // The libraries, built whole in memory and written when the run ends. One holding no cell is not written.
    std::vector<CellData> good;
    for (size_t i = 0; i < specs.size(); ++i)
        if (leak[i].ok && caps[i].ok) good.push_back({specs[i], &leak[i], &caps[i], kind});
    std::vector<std::pair<fs::path, std::string>> files;
    rj["libraries"] = nlohmann::json::array();
    if (!good.empty())
        for (double t : opt.temps) {
            CornerData cd;
            cd.process = opt.corner;
            cd.temp = t;
            cd.vdd = opt.vdd;
            cd.corner = corner_name(opt.corner, t, opt.vdd);
            cd.run = opt.command_line;
            cd.models = models_text;
            cd.origin.netlist_kind = kind;
            cd.left_out = failed;
            auto lib = corner_library(kit_lib, libname + "__" + cd.corner, cd, good);
            files.emplace_back(fs::path(opt.out) / (libname + "__" + cd.corner + ".lib"), liberty::write(lib));
            rj["libraries"].push_back(files.back().first.string());
        }
    // The temperature model (R4): each cell's states fitted over the characterised temperatures, for scale.
    model::ModelFile mf;
    mf.command = opt.command_line;
    mf.kit = kit.name;
    mf.netlist_kind = kind;
    mf.library_base = libname;
    mf.models_lib = shown_path(kit.model_lib);
    mf.models_section = opt.corner;
    mf.models_sha256 = models.sha256;
    mf.corner = opt.corner;
    mf.vdd = opt.vdd;
    mf.temps = opt.temps;
    rj["model_failed"] = nlohmann::json::array();
    for (size_t i = 0; i < specs.size(); ++i) {
        model::CellModel cm;
        if (refused[i].empty() && caps[i].ok) cm = cell_model(specs[i], leak_decks[i], leak[i], caps[i], opt.temps, opt.vdd);
        else cm.name = specs[i].name, cm.error = "char failed: " + (!leak[i].ok ? leak[i].error : caps[i].error);
        // under the kit $PDK_ROOT/..., any other netlist relative to the model file, so scale reads it from
        // any working folder
        const std::string shown = shown_path(nets[i].source);
        cm.netlist = shown.rfind("$PDK_ROOT/", 0) == 0 ? shown : model::path_from_folder(nets[i].source, opt.out);
        cm.netlist_sha256 = net_sha[i];
        if (!cm.ok) rj["model_failed"].push_back({{"cell", cm.name}, {"reason", cm.error}});
        if (!cm.ok && leak[i].ok && caps[i].ok && opt.temps.size() > 1)
            std::cerr << "sileak char: note: no temperature model for " << specs[i].name << ": " << cm.error << "\n";
        mf.cells.push_back(cm);
    }
    if (opt.temps.size() < 2)
        std::cerr << "sileak char: note: one characterised temperature, so leakage_model.json holds no fitted model\n";
    const fs::path model_path = fs::path(opt.out) / "leakage_model.json";
    rj["model"] = model_path.string();

    double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    size_t hits = 0;
    for (auto& r : results) hits += r.from_cache;
    rj["seconds"] = secs;
    rj["decks"] = results.size();
    rj["decks_from_cache"] = hits;
    rj["failed"] = nlohmann::json::array();
    for (auto& [cell, why] : failed) rj["failed"].push_back({{"cell", cell}, {"reason", why}});
    files.emplace_back(model_path, model::model_file_text(mf, model_path.string()));
    files.emplace_back(fs::path(opt.out) / "char_results.json", rj.dump(1) + "\n");
    if (sim::stopping()) sim::wait_for_stop();  // a stop writes nothing
    sim::write_by_rename(files, {opt.out});
    for (auto& [f, text] : files)
        if (f.extension() == ".lib") std::cout << f.string() << "\n";

    // Libraries of earlier runs stay where they are, but are named: char_results.json lists this run's.
    std::set<fs::path> ours;
    for (auto& [f, text] : files) ours.insert(f.filename());
    std::vector<std::string> others;
    for (auto& e : fs::directory_iterator(opt.out))
        if (e.path().extension() == ".lib" && !ours.count(e.path().filename())) others.push_back(e.path().string());
    std::sort(others.begin(), others.end());
    for (auto& o : others)
        std::cerr << "sileak char: warning: " << o << " was not written by this run (char_results.json lists what was)\n";

    if (good.empty()) std::cerr << "sileak char: no cell passed, so no library was written\n";
    if (!failed.empty()) {
        std::cerr << "sileak char: " << failed.size() << " cell(s) failed and were left out:";
        for (auto& f : failed) std::cerr << " " << f.first;
        std::cerr << "\n";
    }
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    if (!opt.quiet) sim::print_line(sim::summary_line("char", results.size(), hits, wall));
    return failed.empty() ? 0 : 1;
}

}  // namespace sileak::chr
