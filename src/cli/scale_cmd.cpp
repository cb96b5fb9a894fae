#include "cli/scale_cmd.h"

#include <cstdlib>
#include <iostream>
#include <memory>

#include "char/options.h"
#include "scale/model_input.h"
#include "scale/run.h"

namespace sileak::cli {

void add_scale_command(CLI::App& app, std::function<int()>& run, const std::string& command_line) {
    auto so = std::make_shared<scale::ScaleOptions>();
    auto temps = std::make_shared<std::string>();
    auto* s = app.add_subcommand("scale", "libraries at new temperatures from char's temperature model (runs no ngspice)");
    s->add_option("dir", so->dir, "char's folder, holding leakage_model.json")->required();
    s->add_option("--temp", *temps, "target temperatures in C, comma-separated, each within -40..175")->required();
    s->add_option("--out", so->out, "folder for the libraries and scale_results.json")->required();
    auto* plot = s->add_option("--plot", so->plot, "folder for a gnuplot script and PNG per cell (needs gnuplot)");
    s->add_option("--check-json", so->check_json, "sileak check's --json file: its direct points on the plots")
        ->needs(plot);
    s->add_option("--pending", so->pending,
                  "the list of unmet figures: cells its sileak:left-out:KIND:CELL rows name are left out");
    s->add_flag("--quiet", so->quiet, "no progress lines and no closing summary on stderr (errors still print)");
    s->callback([so, temps, command_line, &run] {
        run = [so, temps, command_line] {
            try {
                // temperatures as char checks them: decimal, finite, distinct, within -40..175 C
                so->temps = chr::parse_temperatures(*temps);
                so->command_line = command_line;
                const char* root = std::getenv("PDK_ROOT");
                so->pdk_root = root ? root : "";
                return scale::run_scale(*so);
            } catch (const chr::InputError& e) {
                std::cerr << "sileak scale: error: " << e.what() << "\n";
                return 2;
            } catch (const scale::InputError& e) {
                std::cerr << "sileak scale: error: " << e.what() << "\n";
                return 2;
            }
        };
    });
}

}  // namespace sileak::cli
