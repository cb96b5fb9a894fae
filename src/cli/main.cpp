// sileak: the leakage side of Liberty from ngspice.
// Exit status (architecture, section 5): 0 done, 1 a cell, state or check failed, 2 a usage or input error.
#include <CLI/CLI.hpp>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>

#include "char/options.h"
#include "char/run.h"
#include "check/run.h"
#include "cli/libops_cmd.h"
#include "cli/chain_cmd.h"
#include "cli/estimate_cmd.h"
#include "cli/scale_cmd.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "sim/ngspice.h"
#include "version/version.h"

namespace {

// The command as run, with the kit root written as $PDK_ROOT so no machine path is recorded.
std::string command_line(int argc, char** argv) {
    const char* root = std::getenv("PDK_ROOT");
    std::string pdk = root ? root : "";
    std::string line = "sileak";
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (!pdk.empty() && a.rfind(pdk, 0) == 0) a = "$PDK_ROOT" + a.substr(pdk.size());
        line += " " + a;
    }
    return line;
}

std::string command_names(const CLI::App& app) {
    std::string names;
    for (const auto* s : app.get_subcommands([](const CLI::App*) { return true; }))
        names += (names.empty() ? "" : ", ") + s->get_name();
    return names;
}

int roundtrip(const std::vector<std::string>& files) {
    // A path that is no readable file is an input error (2), found before any file is judged; a file that
    // does not read back equal fails the proof (1).
    for (auto& f : files) {
        std::error_code ec;
        if (!std::filesystem::is_regular_file(f, ec)) {
            std::cerr << "sileak roundtrip: error: " << f
                      << (std::filesystem::exists(f, ec) ? ": not a regular file (a folder?)" : ": no such file")
                      << "\n";
            return 2;
        }
    }
    int bad = 0;
    for (auto& f : files) {
        try {
            auto m = sileak::liberty::parse_file(f);
            for (auto& n : m.notes) std::cerr << "sileak roundtrip: note: " << n << "\n";
            auto text = sileak::liberty::write(m);
            auto back = sileak::liberty::parse_string(text, f + " (as written)");
            if (!(back == m)) throw std::runtime_error("the model read back differs from the model written");
            if (sileak::liberty::write(back) != text) throw std::runtime_error("the written text is not stable");
            std::cout << "PASS " << f << "\n";
        } catch (const std::exception& e) {
            std::cout << "FAIL " << f << ": " << e.what() << "\n";
            ++bad;
        }
    }
    return bad ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"sileak: per-state leakage_power, cell_leakage_power and pin capacitance from ngspice"};
    app.require_subcommand(1);
    app.option_defaults()->always_capture_default();
    app.set_version_flag("--version", [] {
        auto t = sileak::version::text();
        return t.substr(0, t.size() - 1);  // CLI11 ends the text with its own newline
    }, "print sileak's version, the commit it was built from and the build type");

    sileak::chr::CharOptions co;
    std::string temps = "25,85,125";
    std::string library_set;
    auto* ch = app.add_subcommand("char", "characterise the cells' leakage and pin capacitance");
    ch->add_option("--cells", co.cells, "file of cell names (one a line) or a comma list")->required();
    ch->add_option("--netlist", co.netlist, "folder of <cell>.spice, or one SPICE file holding the subckts")->required();
    ch->add_option("--netlist-kind", co.netlist_kind, "plain | extracted (default: extracted for a folder, plain for a file)")
        ->check(CLI::IsMember({"plain", "extracted"}));
    ch->add_option("--temp", temps, "temperatures in C, comma-separated, each within -40..175");
    ch->add_option("--out", co.out, "folder for the libraries and char_results.json")->required();
    auto* char_set = ch->add_option("--library-set", library_set,
                                    "a name for the cell list, after the kit's library name: "
                                    "sileak_sky130_fd_sc_hd_NAME_plain (letters, digits and underscores)");
    ch->add_option("--kit", co.kit, "kit");
    ch->add_option("--corner", co.corner, "process corner: a section of the kit's model library");
    ch->add_option("--vdd", co.vdd, "supply in V, positive");
    ch->add_option("-j,--jobs", co.workers, "ngspice workers")->check(CLI::Range(1, 64));
    auto* char_cache = ch->add_option("--cache", co.cache, "result cache folder (default ${XDG_CACHE_HOME:-$HOME/.cache}/sileak)");
    ch->add_flag("--no-cache", co.no_cache, "run every deck, read and write no cache")->excludes(char_cache);
    ch->add_flag("--quiet", co.quiet, "no progress lines and no closing summary on stderr (errors still print)");

    sileak::check::CheckOptions ko;
    std::string check_temps;
    bool spice = false;
    auto* ck = app.add_subcommand("check", "re-simulate a written corner directly and hold each state to its bound");
    ck->add_option("dir", ko.dir, "folder of written libraries")->required();
    ck->add_flag("--spice", spice, "re-simulate with ngspice (the one check there is)")->required();
    ck->add_option("--temp", check_temps, "temperatures in C, comma-separated: the corners to check")->required();
    ck->add_option("--cells", ko.cells, "file of cell names (one a line) or a comma list: the population")->required();
    ck->add_option("--netlist", ko.netlist, "folder of <cell>.spice, or one SPICE file holding the subckts")->required();
    ck->add_option("--netlist-kind", ko.netlist_kind, "plain | extracted (default: extracted for a folder, plain for a file)")
        ->check(CLI::IsMember({"plain", "extracted"}));
    ck->add_option("--kit", ko.kit, "kit");
    ck->add_option("--corner", ko.corner, "process corner: a section of the kit's model library");
    ck->add_option("--vdd", ko.vdd, "supply in V, positive");
    ck->add_option("-j,--jobs", ko.workers, "ngspice workers")->check(CLI::Range(1, 64));
    auto* check_cache = ck->add_option("--cache", ko.cache, "result cache folder (default ${XDG_CACHE_HOME:-$HOME/.cache}/sileak)");
    ck->add_flag("--no-cache", ko.no_cache, "run every deck, read and write no cache")->excludes(check_cache);
    ck->add_option("--pending", ko.pending, "the list of unmet figures: its sileak:left-out:KIND:CELL rows excuse those cells");
    ck->add_option("--json", ko.json, "write the results as JSON too");
    ck->add_flag("--quiet", ko.quiet, "no progress lines and no closing summary on stderr (errors still print)");

    std::vector<std::string> rt_files;
    auto* rt = app.add_subcommand("roundtrip", "prove parse(write(parse(x))) == parse(x) and a stable written text");
    rt->add_option("files", rt_files, "Liberty files (.lib or gzip)")->required();

    std::function<int()> libops_run;
    sileak::cli::add_libops_commands(app, libops_run);
    sileak::cli::add_scale_command(app, libops_run, command_line(argc, argv));
    sileak::cli::add_chain_command(app, libops_run, command_line(argc, argv));
    sileak::cli::add_estimate_command(app, libops_run, command_line(argc, argv));

    // An unknown command is named with the list of those that exist (CLI11 would only say that a
    // subcommand is required).
    bool known = argc < 2 || argv[1][0] == '-';
    for (const auto* sub : app.get_subcommands([](const CLI::App*) { return true; }))
        known = known || sub->get_name() == argv[1];
    if (!known) {
        std::cerr << "sileak: unknown command '" << argv[1] << "'; the commands are: " << command_names(app) << "\n";
        return 2;
    }
    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& e) {
        int rc = app.exit(e);   // prints the help, or the error with a pointer to --help
        return rc == 0 ? 0 : 2; // CLI11's own codes (105, 106, 109, ...) are usage errors
    }
    try {
        if (libops_run) {
            // merge, subset, diff, scale, chain and estimate: a stop puts back what they were writing, and ends chain's children
            sileak::sim::install_signal_handlers();
            return libops_run();
        }
        if (*ch) {
            sileak::chr::check_vdd(co.vdd);
            co.temps = sileak::chr::parse_temperatures(temps, co.corner, co.vdd);
            if (char_set->count()) co.library_set = library_set;
            co.command_line = command_line(argc, argv);
            sileak::sim::install_signal_handlers();
            return sileak::chr::run_char(co);
        }
        if (*ck) {
            sileak::chr::check_vdd(ko.vdd);
            ko.temps = sileak::chr::parse_temperatures(check_temps, ko.corner, ko.vdd);
            ko.command_line = command_line(argc, argv);
            sileak::sim::install_signal_handlers();
            return sileak::check::run_check(ko);
        }
        if (*rt) return roundtrip(rt_files);
    } catch (const std::exception& e) {
        std::cerr << "sileak: error: " << e.what() << "\n";
        return 2;
    }
    return 0;
}
