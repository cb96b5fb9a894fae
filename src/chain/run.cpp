#include "chain/run.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <filesystem>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <tuple>

#include "chain/cells.h"
#include "chain/deck.h"
#include "char/deck_common.h"
#include "char/kit.h"
#include "char/leakage.h"
#include "char/library.h"
#include "char/options.h"
#include "char/states.h"
#include "check/bound.h"
#include "check/direct.h"
#include "liberty/reader.h"
#include "sim/files.h"
#include "sim/hash.h"
#include "sim/models.h"
#include "sim/ngspice.h"
#include "sim/pool.h"
#include "sim/progress.h"
#include "spice/netlist.h"
#include "version/version.h"

namespace fs = std::filesystem;

namespace sileak::chain {
namespace {

constexpr double kModelsMaxTemp = 125;  // C, extrapolated above (DR5)

using chr::shown_path;

std::string fmt(const char* f, double v) {
    char b[48];
    std::snprintf(b, sizeof b, f, v);
    return b;
}
std::string pw(double w) { return fmt("%.6g", w * 1e12); }
std::string num(double v) { return fmt("%g", v); }

std::string netlist_file(const std::string& netlist, const std::string& cell) {
    fs::path f = fs::is_directory(netlist) ? fs::path(netlist) / (cell + ".spice") : fs::path(netlist);
    if (!fs::is_regular_file(f)) throw chr::InputError("chain: netlist not found for " + cell + ": " + f.string());
    return fs::absolute(f).lexically_normal().string();
}

bool extract(const std::vector<std::string>& cells, const std::string& dir) {
    std::string list;
    for (auto& c : cells) list += (list.empty() ? "" : ",") + c;
    const std::string script = std::string(SILEAK_SOURCE_DIR) + "/magic/extract_cells.sh";
    std::cerr << "sileak chain: extracting " << list << " into " << dir << "\n";
    const sim::RunResult r =
        sim::run_child({"the extraction step", {"bash", script, "--cells", list, "--out", dir}, SILEAK_SOURCE_DIR, "", false});
    if (r.stopped) sim::wait_for_stop();
    if (r.exit_code < 0) std::cerr << "sileak chain: " << r.err;
    return r.exit_code == 0;
}

struct Grid {
    size_t job;  // into both passes' results
    GridDeck deck;
    bool split = false;
};

// first failure, and the count of more
std::string grid_failures(const std::vector<ChainResult>& results) {
    std::string first;
    size_t more = 0;
    for (auto& r : results) {
        if (r.ok) continue;
        if (first.empty()) first = r.error;
        else ++more;
    }
    if (more) first += " (and " + std::to_string(more) + " more chain" + (more > 1 ? "s" : "") + " of the deck)";
    return first;
}

}  // namespace

double state_tolerance(double isolated_w, double vdd) { return check::bound_w(check::Writer::Scale, isolated_w, vdd); }

int run_chain(const ChainOptions& opt) {
    const auto t0 = std::chrono::steady_clock::now();
    // input checks before any simulation (exit 2)
    chr::check_vdd(opt.vdd);
    chr::check_temperatures(opt.temps, opt.corner, opt.vdd);
    if (opt.fanin_fanout.empty() || opt.fanout.empty()) throw chr::InputError("chain: no (k, m) to run");
    if (opt.workers < 1) throw chr::InputError("-j " + std::to_string(opt.workers) + ": at least one worker");
    const chr::Kit kit = chr::resolve_kit(opt.kit);
    const liberty::Group kit_lib = liberty::parse_file(kit.header_liberty);
    const CellName dut_name = resolve_cell_name(kit, opt.cell);
    const CellName drv_name = resolve_cell_name(kit, opt.driver.empty() ? opt.cell : opt.driver);
    const chr::CellSpec dut = chr::cell_from_kit(kit_lib, kit, dut_name.full);
    const chr::CellSpec driver = chr::cell_from_kit(kit_lib, kit, drv_name.full);
    const std::string driver_role = opt.driver.empty() ? "chain: the DUT as its own driver: " : "--driver: ";
    if (const std::string why = not_combinational(dut); !why.empty()) throw chr::InputError("chain: " + why);
    if (const std::string why = not_combinational(driver); !why.empty()) throw chr::InputError(driver_role + why);
    unsigned drive[2];
    try {
        drive[0] = driver_state(driver, false);
        drive[1] = driver_state(driver, true);
    } catch (const std::exception& e) {
        throw chr::InputError(driver_role + e.what());
    }
    if (driver.pg_pins.size() != dut.pg_pins.size() ||
        std::any_of(driver.pg_pins.begin(), driver.pg_pins.end(), [&](const chr::PgPin& g) { return !chr::pg_of(dut, g.name); }))
        throw chr::InputError("--driver " + driver.name + " has other pg pins than " + dut.name);
    const std::string kind = !opt.netlist_kind.empty() ? opt.netlist_kind
                             : opt.netlist.empty()    ? "plain"
                             : fs::is_directory(opt.netlist) ? "extracted" : "plain";
    if (kind != "plain" && kind != "extracted") throw chr::InputError("--netlist-kind " + kind + ": plain or extracted");
    if (!opt.netlist.empty() && !opt.extract_to.empty())
        throw chr::InputError("chain: --netlist and --extract-to name two netlists; give one");
    if (!opt.extract_to.empty() && kind != "extracted")
        throw chr::InputError("chain: --extract-to runs the extraction step, so it needs --netlist-kind extracted");
    if (kind == "extracted" && opt.netlist.empty() && opt.extract_to.empty())
        throw chr::InputError("chain: --netlist-kind extracted needs --netlist DIR (extracted netlists) or --extract-to "
                              "DIR (the extraction step writes them there)");
    std::string netlist = opt.netlist.empty() && kind == "plain" ? kit.spice : opt.netlist;
    if (!opt.extract_to.empty()) {
        chr::check_out_folder(opt.extract_to, "--extract-to");
        netlist = fs::absolute(opt.extract_to).lexically_normal().string();
    } else if (!fs::exists(netlist)) {
        throw chr::InputError("chain: netlist not found: " + netlist);
    }
    chr::check_out_file(opt.json, "--json");
    const sim::ModelTree models = sim::resolve_models(kit.model_lib, opt.corner);
    sim::DeviceModels device_models = chr::open_device_models(kit.model_lib, models);
    // the cache folder is made only once every deck's devices are known to the device models
    if (!opt.no_cache) {
        const std::string cache_dir = opt.cache.empty() ? sim::default_cache_folder() : opt.cache;
        try {
            if (!cache_dir.empty()) chr::check_out_folder(cache_dir, "cache folder");
        } catch (const chr::InputError& e) {
            throw chr::InputError(std::string("--cache: ") + e.what());
        }
    }
    // extraction last
    if (opt.extract_to.empty()) {
        netlist_file(netlist, dut.name);
        netlist_file(netlist, driver.name);
    } else {
        std::vector<std::string> cells{dut.name};
        if (driver.name != dut.name) cells.push_back(driver.name);
        if (!extract(cells, netlist)) {
            std::cerr << "sileak chain: FAILED: the extraction step failed for " << dut.name
                      << (driver.name != dut.name ? " or " + driver.name : "") << "\n";
            return 1;
        }
    }

    ChainContext ctx;
    ctx.netlist_kind = kind;
    ctx.model_lib = shown_path(kit.model_lib);
    ctx.corner = opt.corner;
    ctx.model_sha256 = models.sha256;
    ctx.vdd = opt.vdd;
    ctx.temps = opt.temps;
    const std::string dut_file = netlist_file(netlist, dut.name), drv_file = netlist_file(netlist, driver.name);
    ctx.files.emplace_back(dut_file, sim::sha256_file(dut_file));
    if (drv_file != dut_file) ctx.files.emplace_back(drv_file, sim::sha256_file(drv_file));
    try {
        ctx.dut_ports = check::subckt_ports(dut_file, dut.name);
        ctx.driver_ports = check::subckt_ports(drv_file, driver.name);
    } catch (const std::exception& e) {
        throw spice::NetlistError(e.what());
    }

    // char's isolated value
    const spice::Subckt net = spice::read_cell(netlist, dut.name);
    const chr::DeckContext cctx{kind, net.source, sim::sha256_file(net.source), shown_path(kit.model_lib), opt.corner,
                                models.sha256, opt.vdd, opt.temps};
    const chr::LeakageDeck iso_deck = chr::leakage_deck(dut, net, cctx);
    std::vector<sim::Job> jobs;
    jobs.push_back({dut.name + " isolated, char's deck (" + kind + ")", iso_deck.text,
                    [&](const std::string& out) { return chr::read_leakage(out, dut, iso_deck, cctx).error; }});
    jobs.back().states = chr::state_count(dut.inputs.size());
    jobs.back().temps = opt.temps.size();
    // grid decks, enabled and held apart
    const unsigned n_states = chr::state_count(dut.inputs.size());
    const std::vector<bool> disabled = chr::disabled_states(dut);
    std::vector<unsigned> enabled_states, disabled_list;
    for (unsigned s = 0; s < n_states; ++s) (disabled[s] ? disabled_list : enabled_states).push_back(s);
    auto transistors = [](const spice::Subckt& cell) {
        return static_cast<size_t>(std::count_if(cell.elements.begin(), cell.elements.end(),
                                                 [](const spice::Element& e) { return e.is_mosfet(); }));
    };
    const size_t dut_transistors = transistors(net),
                 driver_transistors = driver.name == dut.name ? dut_transistors : transistors(spice::read_cell(netlist, driver.name));
    std::vector<std::pair<int, int>> counts;
    std::vector<size_t> sizes;
    for (int k : opt.fanin_fanout)
        for (int m : opt.fanout) {
            counts.emplace_back(k, m);
            sizes.push_back(chain_transistors(dut, dut_transistors, driver_transistors, k, m));
        }
    std::deque<Grid> grids;
    auto add_grid = [&](std::vector<sim::Job>& to, const std::vector<std::pair<int, int>>& group, bool held, size_t first_job) {
        grids.push_back({first_job + to.size(), grid_deck(dut, driver, group, held, held ? disabled_list : enabled_states, ctx)});
        const GridDeck* d = &grids.back().deck;
        auto km = [](const std::pair<int, int>& c) { return "k " + std::to_string(c.first) + " m " + std::to_string(c.second); };
        const std::string what =
            group.size() == 1 ? "chain " + km(group[0]) : "chains " + km(group.front()) + " to " + km(group.back());
        to.push_back({dut.name + " " + what + (held ? " held" : "") + " (" + kind + ")", d->text,
                      [d, &dut, &ctx](const std::string& out) { return grid_failures(read_grid(out, dut, *d, ctx)); },
                      d->files});
        to.back().states = (held ? disabled_list : enabled_states).size();
        to.back().temps = opt.temps.size();
    };
    for (bool held : {false, true}) {
        if ((held ? disabled_list : enabled_states).empty()) continue;
        for (auto& group : deck_groups(counts, sizes, kDeckTransistors)) add_grid(jobs, group, held, 0);
    }

    // missing devices fail here, before the cache folder is made
    for (auto& j : jobs) device_models.check(j);
    const sim::Cache cache = chr::open_cache(opt.cache, opt.no_cache);
    sim::RunRoot run_root;
    device_models.set_folder(chr::models_folder(cache, run_root.path()));
    for (auto& j : jobs) device_models.bind(j);

    const std::string version = sim::ngspice_version();
    sim::PoolOptions po;
    po.workers = opt.workers;
    po.run_root = run_root.path();
    if (!opt.quiet) po.finished = sim::deck_printer("chain");
    auto results = sim::run_jobs(jobs, po, cache, version);
    if (sim::stopping()) sim::wait_for_stop();

    // a failed deck of several chains runs again one deck a chain, since its chains share each Newton
    // iteration and one that converges alone can fail beside the others
    std::vector<sim::Job> again;
    const size_t first_pass = grids.size();
    for (size_t g = 0; g < first_pass; ++g) {
        if (results[grids[g].job].ok || grids[g].deck.chains.size() < 2) continue;
        grids[g].split = true;
        std::cerr << "sileak chain: note: " << jobs[grids[g].job].name << " failed; its "
                  << grids[g].deck.chains.size() << " chains run again, one deck each\n";
        for (auto& c : grids[g].deck.chains) add_grid(again, {{c.k, c.m}}, grids[g].deck.held, results.size());
    }
    for (auto& j : again) device_models.bind(j);
    if (!again.empty()) {
        auto more = sim::run_jobs(again, po, cache, version);
        if (sim::stopping()) sim::wait_for_stop();
        results.insert(results.end(), more.begin(), more.end());
    }
    for (auto& r : results) {
        if (!r.cache_note.empty()) std::cerr << "sileak chain: " << r.cache_note << "\n";
        if (!r.warning.empty()) std::cerr << "sileak chain: warning: " << r.warning << "\n";
    }
    std::vector<std::string> failed;
    chr::LeakageResult iso;
    if (!results[0].out.empty()) iso = chr::read_leakage(results[0].out, dut, iso_deck, cctx);
    if (!results[0].ok) iso.ok = false, iso.error = results[0].error;
    if (!iso.ok) failed.push_back("char's isolated deck: " + iso.error);
    std::map<std::tuple<int, int, unsigned, double>, ChainPoint> points;  // k, m, state, temp
    nlohmann::json split = nlohmann::json::array();
    for (auto& g : grids) {
        const auto& r = results[g.job];
        if (g.split) {
            split.push_back(r.error);
            continue;
        }
        if (!r.ok) failed.push_back(r.error);
        if (r.out.empty()) continue;
        const std::vector<ChainResult> read = read_grid(r.out, dut, g.deck, ctx);
        for (size_t c = 0; c < read.size(); ++c)
            for (auto& p : read[c].points) points[{g.deck.chains[c].k, g.deck.chains[c].m, p.state, p.temp}] = p;
    }

    // report
    nlohmann::json js;
    js["sileak"] = sileak::version::stamp();
    js["command"] = opt.command_line;
    js["kit"] = kit.name;
    js["cell"] = dut.name;
    js["cell_given"] = opt.cell;
    js["cell_note"] = dut_name.note;
    js["driver"] = driver.name;
    js["driver_note"] = opt.driver.empty() ? "" : drv_name.note;
    js["driver_states"] = {{"0", chr::when_string(drive[0], driver.inputs)}, {"1", chr::when_string(drive[1], driver.inputs)}};
    js["netlist_kind"] = kind;
    js["netlists"] = nlohmann::json::array();
    for (auto& [f, sha] : ctx.files) js["netlists"].push_back({{"file", shown_path(f)}, {"sha256", sha}});
    js["ngspice"] = version;
    js["models"] = {{"lib", shown_path(kit.model_lib)}, {"section", opt.corner}, {"sha256", models.sha256},
                    {"files", models.files.size()}};
    js["vdd"] = opt.vdd;
    js["temps"] = opt.temps;
    js["fanin_fanout"] = opt.fanin_fanout;
    js["fanout"] = opt.fanout;
    js["tolerance"] = "P1's bound, max(5 % of P, 20 pA x vdd), P char's isolated value";
    js["extrapolated_temps"] = nlohmann::json::array();
    if (!dut_name.note.empty()) std::cout << "sileak chain: " << dut_name.note << "\n";
    if (!opt.driver.empty() && !drv_name.note.empty()) std::cout << "sileak chain: --driver " << drv_name.note << "\n";
    for (double t : opt.temps)
        if (t > kModelsMaxTemp) {
            js["extrapolated_temps"].push_back(t);
            std::cout << "sileak chain: note: " << num(t) << " C lies above " << num(kModelsMaxTemp)
                      << " C: the device models are extrapolated there\n";
        }
    double worst_of_bound = -1;
    std::string worst_what;
    js["states"] = nlohmann::json::array();
    for (unsigned s = 0; s < n_states; ++s)
        for (double t : opt.temps) {
            const std::string when = chr::when_string(s, dut.inputs);
            nlohmann::json sj = {{"state", s}, {"when", when}, {"temp", t}, {"held", static_cast<bool>(disabled[s])}};
            const chr::StateResult* ir = nullptr;
            for (auto& st : iso.states)
                if (st.state == s && st.temp == t) ir = &st;
            std::cout << "== " << dut.name << " (" << kind << ") " << when << " at " << num(t) << " C, driver "
                      << driver.name << ": ";
            if (!ir || !iso.ok) {
                std::cout << "no isolated value (char's deck failed)\n";
                sj["ok"] = false;
                js["states"].push_back(sj);
                continue;
            }
            const double p_iso = ir->power, tol = state_tolerance(p_iso, opt.vdd);
            std::cout << "char's isolated value " << pw(p_iso) << " pW";
            sj["isolated_w"] = p_iso;
            sj["isolated_input_w"] = ir->input_power;
            sj["tolerance_w"] = tol;
            if (disabled[s]) {
                sj["held_output"] = iso_deck.held_output;
                for (auto& h : ir->held) sj["isolated_held_w"].push_back(h.power);
                std::cout << " (" << iso_deck.held_output << " held at 0 V " << pw(ir->held.at(0).power) << " pW, at "
                          << num(opt.vdd) << " V " << pw(ir->held.at(1).power) << " pW, the larger compared; DR17)";
            }
            std::cout << "\n  DUT leakage in pW (ratio to char's isolated value); rows k = --fanin-fanout, columns m = --fanout\n";
            std::printf("  %5s", "k\\m");
            for (int m : opt.fanout) std::printf(" %24d", m);
            std::printf("\n");
            double big = -1, big_effect = 0, big_ratio = 0;
            int big_k = 0, big_m = 0;
            bool all = true;
            for (int k : opt.fanin_fanout) {
                std::printf("  %5d", k);
                for (int m : opt.fanout) {
                    auto it = points.find({k, m, s, t});
                    if (it == points.end()) {
                        std::printf(" %24s", "failed");
                        all = false;
                        continue;
                    }
                    const ChainPoint& p = it->second;
                    const double ratio = p_iso != 0 ? p.power / p_iso : 0, effect = p.power - p_iso;
                    std::printf(" %24s", (pw(p.power) + " (" + fmt("%.7f", ratio) + ")").c_str());
                    nlohmann::json gj = {{"k", k},
                                         {"m", m},
                                         {"power_w", p.power},
                                         {"ratio", ratio},
                                         {"effect_w", effect},
                                         {"power_gmin_1e-15_w", p.power_gmin_high},
                                         {"kcl_a", p.kcl},
                                         {"kcl_dut_a", p.kcl_dut},
                                         {"input_current_a", p.input_current},
                                         {"output_current_a", p.output_current},
                                         {"ok", p.verdict.ok},
                                         {"reason", p.verdict.reason}};
                    if (disabled[s]) {
                        gj["compared_holder_v"] = p.compared_level ? opt.vdd : 0.0;
                        for (auto& l : p.levels)
                            gj["held"].push_back({{"power_w", l.power}, {"holder_power_w", l.holder_power}});
                    }
                    sj["grid"].push_back(gj);
                    if (std::fabs(effect) / tol > big) {
                        big = std::fabs(effect) / tol;
                        big_effect = effect;
                        big_ratio = ratio;
                        big_k = k;
                        big_m = m;
                    }
                }
                std::printf("\n");
            }
            std::fflush(stdout);
            sj["ok"] = all;
            if (big >= 0) {
                const bool exceeds = big > 1;
                std::cout << "  largest effect: k " << big_k << ", m " << big_m << ", " << fmt("%+.4g", big_effect * 1e12)
                          << " pW (ratio " << fmt("%.7f", big_ratio) << "); the state tolerance max(5 % of P, 20 pA x vdd) is "
                          << pw(tol) << " pW, the effect " << fmt("%.3g", big) << " of it: "
                          << (exceeds ? "EXCEEDS the tolerance" : "within the tolerance") << "\n";
                sj["largest"] = {{"k", big_k}, {"m", big_m}, {"effect_w", big_effect}, {"ratio", big_ratio},
                                 {"of_tolerance", big}, {"exceeds", exceeds}};
                if (big > worst_of_bound) {
                    worst_of_bound = big;
                    worst_what = fmt("%+.4g", big_effect * 1e12) + " pW at " + when + ", " + num(t) + " C, k " +
                                 std::to_string(big_k) + ", m " + std::to_string(big_m) + ", " + fmt("%.3g", big) +
                                 " of the state tolerance: " + (exceeds ? "EXCEEDS it" : "within it");
                }
            }
            js["states"].push_back(sj);
        }
    const double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    size_t hits = 0;
    for (auto& r : results) hits += r.from_cache;
    js["largest"] = worst_of_bound >= 0 ? nlohmann::json{{"of_tolerance", worst_of_bound}, {"exceeds", worst_of_bound > 1},
                                                         {"what", worst_what}}
                                        : nlohmann::json();
    js["failed"] = failed;
    js["seconds"] = secs;
    js["decks"] = results.size();
    js["deck_transistors"] = kDeckTransistors;
    js["split_decks"] = split;
    js["decks_from_cache"] = hits;
    for (auto& r : results)
        if (!r.kept.empty()) js["kept_run_folders"].push_back(r.kept);
    if (!opt.json.empty()) sim::write_by_rename({{fs::path(opt.json), js.dump(1) + "\n"}});
    for (auto& f : failed) std::cerr << "sileak chain: FAILED " << f << "\n";
    std::cout << "chain (" << kind << "): " << dut.name << ", " << n_states << " states x " << opt.temps.size()
              << " temperature(s) x " << opt.fanin_fanout.size() * opt.fanout.size() << " (k, m); ";
    if (worst_of_bound >= 0) std::cout << "largest effect " << worst_what << "; ";
    std::cout << results.size() << " decks (" << hits << " from cache), " << num(secs) << " s";
    if (!failed.empty()) std::cout << "; " << failed.size() << " failed";
    std::cout << std::endl;
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    if (!opt.quiet) sim::print_line(sim::summary_line("chain", results.size(), hits, wall));
    return failed.empty() ? 0 : 1;
}

}  // namespace sileak::chain
