// rbench driver: environment, deck rendering, ngspice runs with log and raw-file checks, figures.
#include "driver.hpp"

#include "rannoch/mismatch.hpp"
#include "rannoch/netlist.hpp"
#include "rannoch/text.hpp"

#include <fcntl.h>
#include <sched.h>
#include <limits.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

namespace rannoch::bench {

using meas::Error;
using meas::read_file;
using meas::write_file;

// ---- registry ----------------------------------------------------------------------------

std::vector<BenchEntry>& registry() {
    static std::vector<BenchEntry> table;  // function-local: safe across static initialisation order
    return table;
}

const BenchEntry* find_bench(const std::string& name) {
    for (const BenchEntry& e : registry())
        if (e.name == name) return &e;
    return nullptr;
}

Registrar::Registrar(const char* name, const char* about, BenchFn fn) {
    if (find_bench(name)) {
        std::fprintf(stderr, "rbench: bench '%s' registered twice\n", name);
        std::abort();
    }
    registry().push_back(BenchEntry{name, about, fn});
}

// ---- helpers -----------------------------------------------------------------------------

namespace {

bool is_dir(const std::string& p) {
    struct stat st;
    return ::stat(p.c_str(), &st) == 0 && S_ISDIR(st.st_mode);
}

bool is_file(const std::string& p) {
    struct stat st;
    return ::stat(p.c_str(), &st) == 0 && S_ISREG(st.st_mode);
}

std::string dirname_of(const std::string& p) {
    std::size_t s = p.rfind('/');
    if (s == std::string::npos) return ".";
    if (s == 0) return "/";
    return p.substr(0, s);
}

std::string find_root() {
    const char* r = std::getenv("RANNOCH_ROOT");
    if (r && *r) return r;
    char buf[PATH_MAX];
    ssize_t n = ::readlink("/proc/self/exe", buf, sizeof buf - 1);
    if (n > 0) {
        buf[n] = '\0';
        std::string up = dirname_of(dirname_of(dirname_of(buf)));  // .../build/bin/rbench -> ...
        if (is_dir(up + "/benches")) return up;
    }
    if (::getcwd(buf, sizeof buf)) return buf;
    throw Error("cannot find the project root; set RANNOCH_ROOT");
}

void mkdirs(const std::string& path) {
    std::string acc;
    std::stringstream ss(path);
    std::string part;
    if (!path.empty() && path[0] == '/') acc = "/";
    while (std::getline(ss, part, '/')) {
        if (part.empty()) continue;
        acc += part + "/";
        if (!is_dir(acc) && ::mkdir(acc.c_str(), 0777) != 0 && !is_dir(acc))
            throw Error("cannot create folder " + acc + ": " + std::strerror(errno));
    }
}

std::string tail_lines(const std::string& text, std::size_t n) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) lines.push_back(line);
    std::string out;
    for (std::size_t k = lines.size() > n ? lines.size() - n : 0; k < lines.size(); ++k) out += lines[k] + "\n";
    return out;
}

}  // namespace

std::string replace_all(std::string text, const std::string& from, const std::string& to) {
    if (from.empty()) return text;
    std::size_t pos = 0;
    while ((pos = text.find(from, pos)) != std::string::npos) {
        text.replace(pos, from.size(), to);
        pos += to.size();
    }
    return text;
}

std::string render_text(const std::string& text, const Vars& fixed, const Vars& vars, const std::string& what) {
    std::string out = text;
    for (const auto& [token, value] : fixed) out = replace_all(out, token, value);
    for (const auto& [key, value] : vars) {
        const std::string token = "{{" + key + "}}";
        if (out.find(token) == std::string::npos)
            throw Error(what + ": value given for {{" + key + "}} but the template never uses it");
        out = replace_all(out, token, value);
    }
    std::size_t open = out.find("{{");
    if (open != std::string::npos) {
        std::size_t close = out.find("}}", open);
        std::string key = close == std::string::npos ? out.substr(open, 20) : out.substr(open, close + 2 - open);
        throw Error(what + ": no value for " + key);
    }
    return out;
}

std::string log_error(const std::string& log_text) {
    static const std::regex bad(
        R"(aborted|Timestep too small|timestep too small|doAnalyses|^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=))"
        R"(|\b[Ee]rror:|interrupted due to error|no such command|is not a valid .* line, ignored)"
        R"(|^\s*Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit)"
        R"(|Could not find include file|could not find a valid modelname)");
    std::istringstream in(log_text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (std::regex_search(line, bad)) return line;
    }
    return "";
}

// ---- Context -----------------------------------------------------------------------------

Context::Context(std::string bench_name) : bench_(std::move(bench_name)), root_(find_root()) {}

std::string Context::env(const std::string& name) {
    const char* v = std::getenv(name.c_str());
    if (!v || !*v)
        throw Error("environment variable " + name +
                    " is not set (signoff sets it for a command bench; by hand, see the top of tools/rbench/main.cpp)");
    return v;
}

std::string Context::env_or(const std::string& name, const std::string& fallback) {
    const char* v = std::getenv(name.c_str());
    return (v && *v) ? std::string(v) : fallback;
}

double Context::env_number(const std::string& name) {
    std::string s = env(name);
    char* end = nullptr;
    double x = std::strtod(s.c_str(), &end);
    while (end && *end == ' ') ++end;
    if (end == s.c_str() || *end != '\0' || !std::isfinite(x))
        throw Error("environment variable " + name + " = '" + s + "' is not a number");
    return x;
}

void Context::write_spiceinit() const {
    const std::string pdk = env("PDK_ROOT");
    const std::string osdi = pdk + "/asap7/models/osdi/bsimcmg.osdi";
    if (!is_file(osdi)) throw Error("the kit's OSDI model " + osdi + " is missing");
    mkdirs(dir());
    // written beside and renamed into place, so that an ngspice starting in another thread never
    // reads a half-written file
    std::ostringstream tmp;
    tmp << dir() << "/.spiceinit." << ::getpid() << "." << std::hash<std::thread::id>{}(std::this_thread::get_id());
    write_file(tmp.str(), "set num_threads=1\nset norefvalue\nosdi " + osdi + "\n");
    if (::rename(tmp.str().c_str(), (dir() + "/.spiceinit").c_str()) != 0)
        throw Error("could not write " + dir() + "/.spiceinit: " + std::strerror(errno));
}

int run_process(const std::string& folder, std::vector<std::string> args, const std::string& log_path) {
    std::vector<char*> argv;  // built before fork: the child of a threaded process must not allocate
    for (std::string& a : args) argv.push_back(a.data());
    argv.push_back(nullptr);
    pid_t pid = ::fork();
    if (pid < 0) throw Error("fork failed: " + std::string(std::strerror(errno)));
    if (pid == 0) {
        if (::chdir(folder.c_str()) != 0) _exit(126);
        int fd = ::open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0666);
        int in = ::open("/dev/null", O_RDONLY);
        if (fd < 0 || in < 0) _exit(126);
        ::dup2(in, 0);
        ::dup2(fd, 1);
        ::dup2(fd, 2);
        ::execvp(argv[0], argv.data());
        _exit(127);
    }
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR) throw Error("waitpid failed: " + std::string(std::strerror(errno)));
    }
    return status;
}

int Context::jobs() {
    const std::string s = env_or("RANNOCH_JOBS", "");
    if (s.empty()) return default_jobs(affinity_cores());
    const double x = env_number("RANNOCH_JOBS");
    if (x < 1 || x != std::floor(x) || x > 64) throw Error("RANNOCH_JOBS = '" + s + "' is not a whole number in 1..64");
    return static_cast<int>(x);
}

int affinity_cores() {
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) != 0) throw Error("sched_getaffinity failed");
    const int n = CPU_COUNT(&set);
    if (n < 1) throw Error("sched_getaffinity gave no core");
    return n;
}

int default_jobs(int cores) {
    if (cores < 1) throw Error("default_jobs: cores must be at least 1");
    return std::max(1, std::min(3, cores / 2));
}

void run_parallel(const std::vector<std::function<void()>>& tasks, int jobs) {
    if (jobs < 1) throw Error("run_parallel: jobs must be at least 1");
    std::vector<std::exception_ptr> errors(tasks.size());
    std::atomic<std::size_t> next{0};
    auto worker = [&]() {
        for (std::size_t i; (i = next.fetch_add(1)) < tasks.size();) {
            try {
                tasks[i]();
            } catch (...) {
                errors[i] = std::current_exception();
            }
        }
    };
    const std::size_t n = std::min<std::size_t>(static_cast<std::size_t>(jobs), tasks.size());
    std::vector<std::thread> pool;
    for (std::size_t k = 1; k < n; ++k) pool.emplace_back(worker);
    if (n > 0) worker();
    for (std::thread& t : pool) t.join();
    for (const std::exception_ptr& e : errors)
        if (e) std::rethrow_exception(e);
}

std::string Context::render(const std::string& name, const Vars& vars, const std::string& out_name,
                            const std::string& header) const {
    const std::string src = root_ + "/benches/" + name + ".sp";
    if (!is_file(src)) throw Error("deck template " + src + " is missing");
    const std::string text = read_file(src);
    Vars fixed;
    // Only the tokens the template uses are looked up, so a deck that needs no netlist runs
    // without SIGNOFF_NETLIST. $SIGNOFF_DIR is listed after the longer tokens on purpose: none of
    // them is a prefix of another, so the order does not matter.
    for (const char* token : {"SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"}) {
        if (text.find(std::string("$") + token) != std::string::npos) fixed[std::string("$") + token] = env(token);
    }
    if (!header.empty() && fixed.count("$SIGNOFF_HEADER")) fixed["$SIGNOFF_HEADER"] = header;
    if (!header.empty() && !fixed.count("$SIGNOFF_HEADER"))
        throw Error("deck template " + src + " includes no $SIGNOFF_HEADER, but a header " + header + " was given");
    fixed["$ROOT"] = root_;
    for (const char* token : {"$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"}) {
        auto it = fixed.find(token);
        if (it != fixed.end() && !is_file(it->second))
            throw Error(std::string(token) + " = " + it->second + " is not a file");
    }
    const std::string out = render_text(text, fixed, vars, src);
    mkdirs(dir());
    const std::string path = dir() + "/" + (out_name.empty() ? name + ".run.sp" : out_name);
    write_file(path, out);
    return path;
}

RunResult Context::run(const std::string& name, const Vars& vars, const std::string& tag, const RunOptions& opt) const {
    const std::string base = tag.empty() ? name : tag;
    const std::string folder = dir();
    mkdirs(folder);
    write_spiceinit();
    RunResult res;
    res.deck = render(name, vars, base + ".run.sp", opt.header);
    const std::string log_path = folder + "/" + base + ".log";
    const std::string raw_name = opt.raw_name.empty() ? base + ".raw" : opt.raw_name;
    const std::string raw_path = folder + "/" + raw_name;
    ::unlink(log_path.c_str());
    ::unlink(raw_path.c_str());  // never read a raw file left by an earlier run

    std::vector<std::string> args = {"ngspice", "-b", base + ".run.sp"};
    if (opt.pass_r) {
        args.push_back("-r");
        args.push_back(raw_name);
    }
    std::fflush(stdout);
    std::fflush(stderr);
    const auto t0 = std::chrono::steady_clock::now();
    const int status = run_process(folder, args, log_path);
    res.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    res.log = is_file(log_path) ? read_file(log_path) : "";
    std::fprintf(stderr, "rbench %s: ngspice %s took %.1f s\n", bench_.c_str(), (base + ".run.sp").c_str(), res.seconds);

    const std::string where = " (deck " + res.deck + ", log " + log_path + ")";
    if (WIFEXITED(status) && WEXITSTATUS(status) == 127)
        throw Error("ngspice could not be started (is it on PATH?)" + where);
    if (WIFEXITED(status) && WEXITSTATUS(status) == 126) throw Error("could not enter " + folder + " or open the log");
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        std::string first = log_error(res.log);
        throw Error("ngspice failed (" +
                    (WIFEXITED(status) ? "exit " + std::to_string(WEXITSTATUS(status))
                                       : "signal " + std::to_string(WTERMSIG(status))) +
                    ")" + where + (first.empty() ? "; last lines:\n" + tail_lines(res.log, 5) : ": " + first));
    }
    if (std::string bad = log_error(res.log); !bad.empty()) throw Error("ngspice log shows: " + bad + where);
    if (opt.read_raw) {
        if (!is_file(raw_path)) throw Error("ngspice wrote no raw file " + raw_path + where);
        res.raw = raw_path;
        res.data = meas::read_raw(raw_path);  // throws on a short or garbled file
    }
    return res;
}

void Context::figure(const std::string& name, double value) const {
    static const std::regex ok(R"([A-Za-z_][A-Za-z0-9_]*)");
    if (!std::regex_match(name, ok)) throw Error("bad figure name '" + name + "'");
    if (!std::isfinite(value)) throw Error("figure " + name + " is not finite");
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

std::string Context::mismatch_alters(const std::string& deck_path, std::uint64_t seed, std::size_t* n_devices) const {
    const meas::Netlist net = meas::parse_netlist_files({deck_path}, true);
    const std::vector<meas::FlatDevice> devices = meas::flatten_transistors(net);
    if (devices.empty()) throw Error("mismatch: no transistor under the top level of " + deck_path);
    if (n_devices) *n_devices = devices.size();
    if (seed == 0) return "";
    return meas::alter_lines(meas::draw_offsets(devices, seed));
}

double core_seconds() {
    auto seconds = [](int who) {
        struct rusage u;
        if (getrusage(who, &u) != 0) throw Error("getrusage failed");
        return u.ru_utime.tv_sec + u.ru_stime.tv_sec + 1e-6 * (u.ru_utime.tv_usec + u.ru_stime.tv_usec);
    };
    return seconds(RUSAGE_SELF) + seconds(RUSAGE_CHILDREN);
}

OneJobInside::OneJobInside() {
    const char* v = std::getenv("RANNOCH_JOBS");
    had_ = v != nullptr;
    if (had_) old_ = v;
    ::setenv("RANNOCH_JOBS", "1", 1);
}

OneJobInside::~OneJobInside() {
    if (had_) ::setenv("RANNOCH_JOBS", old_.c_str(), 1);
    else ::unsetenv("RANNOCH_JOBS");
}

}  // namespace rannoch::bench
