// ngspice decks, runs and waveforms
#include "spice/spice.hpp"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

namespace ed::spice {

namespace {

std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw SpiceError(path + ": cannot open: " + std::strerror(errno));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out) throw SpiceError(path + ": cannot write");
}

// A whole number token as ngspice writes it, or nothing
bool parse_number(const std::string& word, double& value) {
    if (word.empty()) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && errno != ERANGE && std::isfinite(value);
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

std::string model_lines(const Corner& corner, const std::string& pdk_root) {
    std::ostringstream out;
    out << ".lib \"" << pdk_root << "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\" mos_" << corner.process << "\n";
    out << ".temp " << corner.temp << "\n";
    return out.str();
}

std::string spiceinit(const std::string& pdk_root) {
    std::ostringstream out;
    out << "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n";
    const std::string folder = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/osdi";
    std::vector<std::string> models;
    std::error_code error;
    for (const auto& entry : std::filesystem::directory_iterator(folder, error))
        if (entry.path().extension() == ".osdi") models.push_back(entry.path().string());
    if (error || models.empty()) throw SpiceError(folder + ": no compiled device models found");
    std::sort(models.begin(), models.end());
    for (const std::string& model : models) out << "osdi " << model << "\n";
    return out.str();
}

double ramp_length(double slew, const EdgeShape& shape) {
    const double span = shape.upper - shape.lower;
    if (span <= 0) throw SpiceError("an edge's upper share is not above its lower share");
    return slew / span;
}

std::vector<std::pair<double, double>> pwl(bool start_high, const std::vector<Edge>& edges, double low, double high,
                                           const EdgeShape& rise, const EdgeShape& fall, double end) {
    // Place each ramp about its middle crossing
    struct Ramp {
        double begin, finish;
        bool rising;
    };
    std::vector<Ramp> ramps;
    bool level = start_high;
    for (const Edge& edge : edges) {
        const bool rising = !level;
        const EdgeShape& shape = rising ? rise : fall;
        const double length = ramp_length(std::max(edge.slew, 1e-13), shape);
        const double before = rising ? shape.middle : 1 - shape.middle;
        ramps.push_back({edge.time - before * length, edge.time + (1 - before) * length, rising});
        level = rising;
    }

    // Sum the ramps at every corner point, clipped to the rails
    std::vector<double> times{0, end};
    for (const Ramp& ramp : ramps) {
        times.push_back(ramp.begin);
        times.push_back(ramp.finish);
    }
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end(), [](double a, double b) { return std::fabs(a - b) < 1e-16; }), times.end());
    std::vector<std::pair<double, double>> points;
    for (double time : times) {
        if (time < 0) continue;
        double share = start_high ? 1 : 0;
        for (const Ramp& ramp : ramps) {
            const double part = std::clamp((time - ramp.begin) / (ramp.finish - ramp.begin), 0.0, 1.0);
            share += ramp.rising ? part : -part;
        }
        share = std::clamp(share, 0.0, 1.0);
        points.emplace_back(time, low + share * (high - low));
    }
    return points;
}

Waves Waves::read(const std::string& path, const std::vector<std::string>& names, double end) {
    if (!std::filesystem::exists(path)) throw SpiceError(path + ": no waveforms were written");
    std::istringstream in(read_text(path));
    const std::size_t width = names.size() + 1;
    std::vector<double> numbers;
    std::string word;
    while (in >> word) {
        double value = 0;
        if (!parse_number(word, value)) throw SpiceError(path + ": '" + word + "' is not a number");
        numbers.push_back(value);
    }
    if (numbers.empty() || numbers.size() % width != 0)
        throw SpiceError(path + ": " + std::to_string(numbers.size()) + " numbers do not make rows of " + std::to_string(width));

    // Split the rows into columns
    Waves waves;
    for (std::size_t row = 0; row < numbers.size(); row += width) {
        if (!waves.time_.empty() && numbers[row] < waves.time_.back())
            throw SpiceError(path + ": time runs backwards at row " + std::to_string(row / width + 1));
        waves.time_.push_back(numbers[row]);
        for (std::size_t k = 0; k < names.size(); ++k) waves.columns_[names[k]].push_back(numbers[row + k + 1]);
    }
    if (waves.time_.back() < end * 0.9999)
        throw SpiceError(path + ": the run ends at " + std::to_string(waves.time_.back()) + " s, before " + std::to_string(end) + " s");
    return waves;
}

const std::vector<double>& Waves::column(const std::string& name) const {
    const auto found = columns_.find(name);
    if (found == columns_.end()) throw SpiceError("no waveform " + name + " was saved");
    return found->second;
}

double Waves::at(const std::string& name, double time) const {
    const std::vector<double>& values = column(name);
    if (time <= time_.front()) return values.front();
    if (time >= time_.back()) return values.back();
    const std::size_t after = static_cast<std::size_t>(std::upper_bound(time_.begin(), time_.end(), time) - time_.begin());
    const double t0 = time_[after - 1], t1 = time_[after];
    if (t1 <= t0) return values[after];
    return values[after - 1] + (values[after] - values[after - 1]) * (time - t0) / (t1 - t0);
}

std::vector<double> Waves::crossings(const std::string& name, double level, bool rising) const {
    const std::vector<double>& values = column(name);
    std::vector<double> found;
    for (std::size_t k = 0; k + 1 < values.size(); ++k) {
        const double over0 = (values[k] - level) * (rising ? 1 : -1);
        const double over1 = (values[k + 1] - level) * (rising ? 1 : -1);
        if (over0 < 0 && over1 >= 0)
            found.push_back(time_[k] + (time_[k + 1] - time_[k]) * over0 / (over0 - over1));
    }
    return found;
}

double Waves::charge(const std::string& name) const {
    const std::vector<double>& values = column(name);
    const double standing = values.back();
    double total = 0;
    for (std::size_t k = 0; k + 1 < values.size(); ++k)
        total += ((values[k] - standing) + (values[k + 1] - standing)) / 2 * (time_[k + 1] - time_[k]);
    return total;
}

std::vector<std::string> errors_in(const std::string& output) {
    static const std::regex bad(
        R"(^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|)"
        R"(no such command|is not a valid .* line|Undefined parameter|Unable to open|could not find a valid modelname|)"
        R"(^Too (few|many) parameters|\bfailed!)");
    std::vector<std::string> found;
    std::istringstream in(output);
    for (std::string line; std::getline(in, line);)
        if (std::regex_search(line, bad)) found.push_back(line.substr(0, 200));
    return found;
}

std::map<std::string, double> printed_values(const std::string& output, const std::string& where) {
    static const std::regex row(R"(^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(.*)$)");
    std::map<std::string, double> found;
    std::istringstream in(output);
    for (std::string line; std::getline(in, line);) {
        std::smatch match;
        if (!std::regex_match(line, match, row)) continue;
        const std::string name = lower(match[1]);
        const std::string word = match[2];
        double value = 0;
        if (lower(word) == "failed") throw SpiceError(where + ": the measure " + name + " failed");
        if (!parse_number(word, value)) throw SpiceError(where + ": " + name + " = " + word + " is not a number");
        found[name] = value;
    }
    return found;
}

std::string run(const std::string& folder, const std::string& deck, const std::string& pdk_root) {
    std::filesystem::create_directories(folder);
    const std::string deck_path = folder + "/deck.sp";
    const std::string out_path = folder + "/run.out";
    write_text(deck_path, deck);
    write_text(folder + "/.spiceinit", spiceinit(pdk_root));

    // Start ngspice in the run folder with its output in run.out
    const pid_t child = ::fork();
    if (child < 0) throw SpiceError(deck_path + ": cannot start ngspice: " + std::strerror(errno));
    if (child == 0) {
        if (::chdir(folder.c_str()) != 0) ::_exit(126);
        const int file = ::open("run.out", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (file < 0) ::_exit(126);
        ::dup2(file, 1);
        ::dup2(file, 2);
        ::close(file);
        ::execlp("ngspice", "ngspice", "-b", "deck.sp", static_cast<char*>(nullptr));
        ::_exit(127);
    }
    int status = 0;
    while (::waitpid(child, &status, 0) < 0) {
        if (errno != EINTR) throw SpiceError(deck_path + ": lost ngspice: " + std::strerror(errno));
    }

    // Judge the run by its exit and its output
    const std::string output = std::filesystem::exists(out_path) ? read_text(out_path) : "";
    if (WIFEXITED(status) && WEXITSTATUS(status) == 127) throw SpiceError(deck_path + ": ngspice is not on PATH");
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw SpiceError(deck_path + ": ngspice ended with status " + std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : -1) + ", see " + out_path);
    const std::vector<std::string> errors = errors_in(output);
    if (!errors.empty()) throw SpiceError(deck_path + ": " + errors.front() + ", see " + out_path);
    return output;
}

Pool::Pool(int workers) : workers_(std::max(1, workers)) {}

void Pool::add(std::function<void()> task) { tasks_.push_back(std::move(task)); }

void Pool::wait() {
    std::atomic<std::size_t> next{0};
    std::mutex guard;
    std::exception_ptr first;

    // Let each worker take the next task until none is left
    const auto work = [&] {
        for (std::size_t k = next++; k < tasks_.size(); k = next++) {
            try {
                tasks_[k]();
            } catch (...) {
                const std::lock_guard<std::mutex> lock(guard);
                if (!first) first = std::current_exception();
            }
        }
    };
    std::vector<std::thread> threads;
    const int count = static_cast<int>(std::min<std::size_t>(static_cast<std::size_t>(workers_), tasks_.size()));
    for (int k = 0; k < count; ++k) threads.emplace_back(work);
    for (std::thread& thread : threads) thread.join();
    tasks_.clear();
    if (first) std::rethrow_exception(first);
}

}  // namespace ed::spice
