#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "spice/deck.hpp"

namespace bnc::spice {

struct SessionOptions {
    // created if missing; holds the kit's .spiceinit and a copy of every deck run
    std::filesystem::path run_folder;
    // empty for decks without kit models, otherwise the kit under $PDK_ROOT
    std::string kit;
};

// what one transient run leaves in memory
struct Run {
    std::string plot;
    // the vectors asked for, under the names given
    std::map<std::string, std::vector<double>> vectors;
    // one value per .meas card of the deck, under its name in lower case
    std::map<std::string, double> measures;
};

// the one libngspice instance of the process. every error line printed by ngspice, a
// controlled exit, a missing vector, a measurement without a value or a non-finite number
// throws Error naming the deck. after a controlled exit the session is closed for good,
// because libngspice crashes on the next circuit even after ngSpice_Reset
// a file of the kit under $PDK_ROOT; an unknown kit, an unset PDK_ROOT or a missing file throws Error
// naming `what`
std::filesystem::path kit_file(const std::string& kit, const std::filesystem::path& relative, const std::string& what);

// the kit's .spiceinit under $PDK_ROOT; an unknown kit or a missing file throws Error
std::filesystem::path kit_spiceinit(const std::string& kit);

class Session {
public:
    // a second Session in the same process throws Error, even after the first is gone
    explicit Session(const SessionOptions& options);
    ~Session();

    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // loads the deck, runs its .tran card in the foreground, takes the .meas cards out
    // and runs them as meas commands after the analysis, then removes circuit and plots.
    // includes in a deck must be absolute or on the kit's sourcepath. a loaded deck is unloaded first
    Run tran(const Deck& deck, const std::vector<std::string>& vectors = {});

    // loads the deck and keeps it for run_loaded until the next load, tran or unload
    void load(const Deck& deck);

    // runs the commands (alter, alterparam, reset) and then the analysis command (tran ...) on the
    // loaded circuit, then the deck's .meas cards and the meas commands given, and removes the
    // plot. a failed command, analysis or measurement throws Error naming the deck and the point
    Run run_loaded(const std::vector<std::string>& commands, const std::string& analysis,
                   const std::vector<std::string>& vectors, const std::vector<std::string>& measures,
                   const std::string& point);

    void unload();
    // the name of the loaded deck, empty when none is
    const std::string& loaded() const { return loaded_.name; }

    bool closed() const { return closed_; }
    const std::filesystem::path& run_folder() const { return run_folder_; }

    // the version line that libngspice prints for "version -s", and the library file loaded in this
    // process; either missing throws Error
    std::string version();
    static std::filesystem::path library_file();

    struct Output;

private:
    struct Measure {
        std::string name;
        std::string command;
    };

    struct Prepared {
        std::string name;
        std::string label;
        std::vector<std::string> circuit;
        std::vector<Measure> measures;
    };

    Prepared prepare(const Deck& deck);
    void load_circuit(const Prepared& prepared);
    Run collect(const std::string& label, const std::vector<Measure>& measures, const std::vector<std::string>& vectors);
    void command(const std::string& text);
    void check(const std::string& subject, const std::string& step);
    void clear_output();
    void clear_up();

    std::unique_ptr<Output> output_;
    std::filesystem::path run_folder_;
    Prepared loaded_;
    bool closed_ = false;
};

}
