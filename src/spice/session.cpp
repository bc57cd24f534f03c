#include "spice/session.hpp"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <mutex>
#include <set>
#include <string_view>
#include <dlfcn.h>
#include <unistd.h>

#include "kit/itf.hpp"

namespace bnc::spice {

struct Session::Output {
    std::mutex lock;
    std::vector<std::string> lines;
    std::vector<std::string> errors;
    bool exited = false;
    int exit_status = 0;
};

namespace {

std::atomic<bool> made{false};
std::atomic<Session::Output*> listener{nullptr};

// how many error lines a message quotes
constexpr std::size_t quoted_lines = 6;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char character) { return static_cast<char>(std::tolower(character)); });
    return text;
}

bool starts_with(std::string_view text, std::string_view prefix)
{
    return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

std::string trim(std::string_view text)
{
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string_view::npos)
        return {};
    const auto last = text.find_last_not_of(" \t\r\n");
    return std::string(text.substr(first, last - first + 1));
}

// ngspice prints its notes on the standard error too, such as the one on gmin stepping
// towards a flip-flop's operating point, and they are no errors
bool is_error_line(bool on_stderr, const std::string& text)
{
    const std::string folded = lower(text);
    if (starts_with(folded, "note:"))
        return false;
    return on_stderr || starts_with(folded, "error") || folded.find("error:") != std::string::npos;
}

// callbacks of libngspice
int receive_line(char* text, int, void*)
{
    Session::Output* output = listener.load();
    if (output == nullptr || text == nullptr)
        return 0;

    std::string_view line(text);
    bool on_stderr = false;
    if (starts_with(line, "stderr ")) {
        on_stderr = true;
        line.remove_prefix(7);
    } else if (starts_with(line, "stdout ")) {
        line.remove_prefix(7);
    }

    const std::string content = trim(line);
    if (content.empty())
        return 0;
    std::lock_guard guard(output->lock);
    output->lines.push_back(content);
    if (is_error_line(on_stderr, content))
        output->errors.push_back(content);
    return 0;
}

int receive_status(char*, int, void*) { return 0; }

int receive_exit(int status, NG_BOOL, NG_BOOL, int, void*)
{
    Session::Output* output = listener.load();
    if (output == nullptr)
        return 0;
    std::lock_guard guard(output->lock);
    output->exited = true;
    output->exit_status = status;
    return 0;
}

int receive_thread_state(NG_BOOL, int, void*) { return 0; }

std::string quote(const std::vector<std::string>& lines)
{
    std::string text;
    for (std::size_t index = 0; index < lines.size() && index < quoted_lines; ++index)
        text += (index == 0 ? "" : " | ") + lines[index];
    if (lines.size() > quoted_lines)
        text += " | (" + std::to_string(lines.size() - quoted_lines) + " more lines)";
    return text.empty() ? "(ngspice printed nothing)" : text;
}

// replaces the file in one step, so that processes sharing a run folder never read half of it
void write_whole(const std::filesystem::path& file, const std::string& text)
{
    auto partial = file;
    partial += "." + std::to_string(::getpid()) + ".partial";
    {
        std::ofstream output(partial, std::ios::binary | std::ios::trunc);
        output << text;
        if (!output.flush())
            throw Error("cannot write " + partial.string());
    }
    std::error_code status;
    std::filesystem::rename(partial, file, status);
    if (status)
        throw Error("cannot replace " + file.string() + ": " + status.message());
}


bool is_name_character(char character)
{
    return std::isalnum(static_cast<unsigned char>(character)) || character == '_' || character == '-' || character == '.';
}

std::vector<std::string> words_of(const std::string& text)
{
    std::vector<std::string> words;
    std::size_t position = 0;
    while (true) {
        const auto first = text.find_first_not_of(" \t", position);
        if (first == std::string::npos)
            break;
        auto last = text.find_first_of(" \t", first);
        if (last == std::string::npos)
            last = text.size();
        words.push_back(text.substr(first, last - first));
        position = last;
    }
    return words;
}

bool is_measure_card(const std::string& line)
{
    const auto words = words_of(line);
    if (words.empty())
        return false;
    const std::string keyword = lower(words.front());
    return keyword == ".meas" || keyword == ".measure";
}

}

std::filesystem::path kit_file(const std::string& kit, const std::filesystem::path& relative, const std::string& what)
{
    try {
        kit::check_kit(kit);
    } catch (const kit::Error& error) {
        throw Error(error.what());
    }
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw Error("PDK_ROOT is not set, so the " + what + " of " + kit + " cannot be found");
    const auto path = std::filesystem::path(root) / kit / relative;
    std::error_code status;
    if (!std::filesystem::is_regular_file(path, status))
        throw Error(what + " of " + kit + " not found: " + path.string());
    return path;
}

std::filesystem::path kit_spiceinit(const std::string& kit)
{
    return kit_file(kit, std::filesystem::path("libs.tech") / "ngspice" / ".spiceinit", "ngspice setup");
}

Session::Session(const SessionOptions& options) : output_(std::make_unique<Output>())
{
    std::filesystem::path spiceinit;
    if (!options.kit.empty())
        spiceinit = kit_spiceinit(options.kit);
    if (options.run_folder.empty())
        throw Error("an ngspice session needs a run folder");

    if (made.exchange(true))
        throw Error("an ngspice session exists already in this process, and libngspice holds global state, "
                    "so a second session needs its own process");

    // the claim is given back while ngspice is still untouched
    try {
        run_folder_ = std::filesystem::absolute(options.run_folder);
        std::filesystem::create_directories(run_folder_);
        // ngspice reads the user's own .spiceinit when the working directory holds none
        std::string text = "* no kit is used in this session\n";
        if (!spiceinit.empty()) {
            std::ifstream input(spiceinit, std::ios::binary);
            text.assign(std::istreambuf_iterator<char>(input), std::istreambuf_iterator<char>());
            if (!input && !input.eof())
                throw Error("cannot read " + spiceinit.string());
        }
        write_whole(run_folder_ / ".spiceinit", text);
    } catch (const std::filesystem::filesystem_error& error) {
        made = false;
        throw Error("cannot prepare the run folder " + options.run_folder.string() + ": " + error.what());
    } catch (...) {
        made = false;
        throw;
    }

    // ngspice reads .spiceinit from the working directory, and only inside ngSpice_Init,
    // so the run folder is entered for that call alone. ngSpice_nospiceinit is not used,
    // because it crashes when called before ngSpice_Init
    if (!spiceinit.empty())
        ::setenv("PDK", options.kit.c_str(), 1);

    listener = output_.get();
    try {
        const auto caller_folder = std::filesystem::current_path();
        std::filesystem::current_path(run_folder_);
        const int status = ngSpice_Init(receive_line, receive_status, receive_exit, nullptr, nullptr,
                                        receive_thread_state, nullptr);
        std::filesystem::current_path(caller_folder);
        if (status != 0)
            throw Error("libngspice did not start (status " + std::to_string(status) + "): " + quote(output_->errors));
        check("libngspice", "while starting");

        // without it ngspice runs the device models on two OpenMP threads
        command("set num_threads=1");
        check("libngspice", "while setting one thread");
    } catch (...) {
        listener = nullptr;
        throw;
    }
}

Session::~Session() { listener = nullptr; }

void Session::command(const std::string& text)
{
    std::string line = text;
    const int status = ngSpice_Command(line.data());
    if (status != 0) {
        std::lock_guard guard(output_->lock);
        output_->errors.push_back("ngSpice_Command(\"" + text + "\") returned " + std::to_string(status));
    }
}

void Session::check(const std::string& subject, const std::string& step)
{
    std::lock_guard guard(output_->lock);
    if (output_->exited) {
        closed_ = true;
        throw Error(subject + ": ngspice made a controlled exit (status " + std::to_string(output_->exit_status)
                    + ") " + step + ", so the session is closed for this process: " + quote(output_->errors));
    }
    if (!output_->errors.empty())
        throw Error(subject + ": ngspice reported errors " + step + ": " + quote(output_->errors));
}

void Session::clear_output()
{
    std::lock_guard guard(output_->lock);
    output_->lines.clear();
    output_->errors.clear();
}

void Session::clear_up()
{
    if (closed_)
        return;
    command("destroy all");
    command("remcirc");
    loaded_ = {};
    clear_output();
}

Session::Prepared Session::prepare(const Deck& deck)
{
    const std::string& name = deck.name;
    if (name.empty() || !std::all_of(name.begin(), name.end(), is_name_character))
        throw Error("deck name '" + name + "' is empty or holds characters other than letters, digits, '_', '-' and '.'");
    if (closed_)
        throw Error("deck " + name + ": the session was closed by a controlled exit of ngspice, so no deck can run in this process");

    std::size_t last = deck.lines.size();
    while (last > 0 && trim(deck.lines[last - 1]).empty())
        --last;
    if (last < 2 || lower(trim(deck.lines[last - 1])) != ".end")
        throw Error("deck " + name + ": a title line and a last line .end are needed");

    // .meas cards become meas commands, because only the command leaves its result as a vector
    Prepared prepared;
    prepared.name = name;
    bool in_measure = false;
    for (std::size_t index = 0; index + 1 < last; ++index) {
        const std::string card = trim(deck.lines[index]);
        if (in_measure && starts_with(card, "+")) {
            prepared.measures.back().command += " " + card.substr(1);
            continue;
        }
        in_measure = index > 0 && is_measure_card(card);
        if (in_measure)
            prepared.measures.push_back({"", card.substr(1)});
        else
            prepared.circuit.push_back(deck.lines[index]);
    }
    std::set<std::string> measure_names;
    for (auto& measure : prepared.measures) {
        const auto words = words_of(measure.command);
        if (words.size() < 3)
            throw Error("deck " + name + ": the card ." + measure.command + " names no measurement");
        measure.name = lower(words[2]);
        if (!measure_names.insert(measure.name).second)
            throw Error("deck " + name + ": the measurement " + measure.name + " is given twice");
    }
    prepared.circuit.push_back(".end");

    std::string copy;
    for (std::size_t index = 0; index < last; ++index)
        copy += deck.lines[index] + "\n";
    write_whole(run_folder_ / (name + ".sp"), copy);
    prepared.label = "deck " + name + " (" + (run_folder_ / (name + ".sp")).string() + ")";
    return prepared;
}

void Session::load_circuit(const Prepared& prepared)
{
    clear_output();
    std::vector<std::string> lines = prepared.circuit;
    std::vector<char*> pointers;
    for (auto& line : lines)
        pointers.push_back(line.data());
    pointers.push_back(nullptr);
    const int loaded = ngSpice_Circ(pointers.data());
    if (loaded != 0 && !output_->exited) {
        std::lock_guard guard(output_->lock);
        output_->errors.push_back("ngSpice_Circ returned " + std::to_string(loaded));
    }
    check(prepared.label, "while loading the circuit");
}

Run Session::collect(const std::string& label, const std::vector<Measure>& measures, const std::vector<std::string>& vectors)
{
    const char* plot = ngSpice_CurPlot();
    Run run;
    run.plot = plot != nullptr ? plot : "";
    if (!starts_with(run.plot, "tran"))
        throw Error(label + ": the run left no transient plot (current plot '" + run.plot
                    + "'), so the deck needs a .tran card");

    // measurements
    for (const auto& measure : measures) {
        {
            std::lock_guard guard(output_->lock);
            output_->lines.clear();
        }
        command(measure.command);
        {
            std::lock_guard guard(output_->lock);
            if (!output_->exited && !output_->errors.empty())
                throw Error(label + ": the measurement " + measure.name + " gave no value: " + quote(output_->lines));
        }
        check(label, "in the measurement " + measure.name);
        std::string qualified = run.plot + "." + measure.name;
        const pvector_info info = ngGet_Vec_Info(qualified.data());
        if (info == nullptr || info->v_realdata == nullptr || info->v_length != 1) {
            std::lock_guard guard(output_->lock);
            throw Error(label + ": the measurement " + measure.name + " gave no value: " + quote(output_->lines));
        }
        const double value = info->v_realdata[0];
        if (!std::isfinite(value))
            throw Error(label + ": the measurement " + measure.name + " is not finite");
        run.measures[measure.name] = value;
    }

    // vectors
    for (const auto& vector : vectors) {
        std::string qualified = run.plot + "." + vector;
        const pvector_info info = ngGet_Vec_Info(qualified.data());
        if (info == nullptr || info->v_length < 1)
            throw Error(label + ": the run has no vector " + vector);
        if (info->v_realdata == nullptr)
            throw Error(label + ": the vector " + vector + " is not real");
        std::vector<double> values(info->v_realdata, info->v_realdata + info->v_length);
        if (!std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); }))
            throw Error(label + ": the vector " + vector + " holds a non-finite value");
        run.vectors[vector] = std::move(values);
    }
    check(label, "while reading the results");
    return run;
}

Run Session::tran(const Deck& deck, const std::vector<std::string>& vectors)
{
    unload();
    const Prepared prepared = prepare(deck);

    struct ClearUp {
        Session& session;
        ~ClearUp() { session.clear_up(); }
    } clear_up_guard{*this};

    load_circuit(prepared);
    command("run");
    check(prepared.label, "in the run");
    return collect(prepared.label, prepared.measures, vectors);
}

void Session::load(const Deck& deck)
{
    unload();
    Prepared prepared = prepare(deck);
    try {
        load_circuit(prepared);
    } catch (...) {
        clear_up();
        throw;
    }
    loaded_ = std::move(prepared);
}

void Session::unload()
{
    if (!loaded_.name.empty())
        clear_up();
}

Run Session::run_loaded(const std::vector<std::string>& commands, const std::string& analysis,
                        const std::vector<std::string>& vectors, const std::vector<std::string>& measures,
                        const std::string& point)
{
    if (closed_)
        throw Error("point " + point + ": the session was closed by a controlled exit of ngspice, so no deck can run in this process");
    if (loaded_.name.empty())
        throw Error("point " + point + ": no deck is loaded");
    const std::string label = loaded_.label + ", point " + point;

    std::vector<Measure> all = loaded_.measures;
    std::set<std::string> names;
    for (const auto& measure : all)
        names.insert(measure.name);
    for (const auto& text : measures) {
        const auto words = words_of(text);
        if (words.size() < 3 || lower(words[0]) != "meas")
            throw Error(label + ": '" + text + "' is not a meas command with a name");
        const std::string name = lower(words[2]);
        if (!names.insert(name).second)
            throw Error(label + ": the measurement " + name + " is given twice");
        all.push_back({name, text});
    }

    // the plot goes after every run, and the circuit stays
    struct DestroyPlots {
        Session& session;
        ~DestroyPlots()
        {
            if (!session.closed_)
                session.command("destroy all");
            session.clear_output();
        }
    } destroy_guard{*this};

    clear_output();
    for (const auto& text : commands) {
        command(text);
        check(label, "in '" + text + "'");
    }
    command(analysis);
    check(label, "in '" + analysis + "'");
    return collect(label, all, vectors);
}

std::string Session::version()
{
    clear_output();
    command("version -s");
    check("version", "while printing its version");
    std::lock_guard guard(output_->lock);
    for (const auto& line : output_->lines)
        if (line.find("ngspice") != std::string::npos)
            return trim(line);
    throw Error("version: libngspice printed no line naming ngspice for \"version -s\"");
}

std::filesystem::path Session::library_file()
{
    Dl_info info{};
    if (dladdr(reinterpret_cast<void*>(&ngSpice_Init), &info) == 0 || info.dli_fname == nullptr)
        throw Error("the file of the loaded libngspice cannot be found");
    return std::filesystem::canonical(info.dli_fname);
}

}
