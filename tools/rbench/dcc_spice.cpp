// One ngspice instance in ngspice's shared library (dcc_spice.hpp).
#include "dcc_spice.hpp"

#include <dlfcn.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "driver.hpp"

namespace rannoch::bench {

namespace {

using meas::Error;

// The shared library's C interface (ngspice's sharedspice.h), declared here so that the build
// needs no ngspice header.
struct VectorInfo {
    char* v_name;
    int v_type;
    short v_flags;
    double* v_realdata;
    void* v_compdata;
    int v_length;
};
using SendChar = int(char*, int, void*);
using SendStat = int(char*, int, void*);
using ControlledExit = int(int, bool, bool, int, void*);
using SendData = int(void*, int, int, void*);
using SendInitData = int(void*, int, void*);
using BGThreadRunning = int(bool, int, void*);
using GetVSRCData = int(double*, double, char*, int, void*);
using GetISRCData = int(double*, double, char*, int, void*);
using GetSyncData = int(double, double*, double, int, int, int, void*);
using InitFn = int(SendChar*, SendStat*, ControlledExit*, SendData*, SendInitData*, BGThreadRunning*, void*);
using InitSyncFn = int(GetVSRCData*, GetISRCData*, GetSyncData*, int*, void*);

SharedSpice* g_instance = nullptr;  // ngspice's library holds one simulator per process

int cb_text(char* s, int, void* user) {
    static_cast<SharedSpice*>(user)->on_text(s);
    return 0;
}
int cb_stat(char*, int, void*) { return 0; }
int cb_exit(int status, bool, bool, int, void* user) {
    static_cast<SharedSpice*>(user)->on_exit(status);
    return 0;
}
int cb_bg(bool, int, void*) { return 0; }
int cb_vsrc(double* v, double t, char* name, int, void* user) {
    *v = static_cast<SharedSpice*>(user)->source_value(name ? name : "", t);
    return 0;
}

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string num(double x) {
    char b[40];
    std::snprintf(b, sizeof b, "%.12g", x);
    return b;
}

// ngspice prints "stdout ..." / "stderr ..." prefixes in shared mode
std::string strip_prefix(const std::string& line) {
    for (const char* p : {"stdout ", "stderr "})
        if (line.rfind(p, 0) == 0) return line.substr(std::string(p).size());
    return line;
}

bool is_stop_line(const std::string& line) { return line.find("condition met: stop") != std::string::npos; }
bool is_interrupt_line(const std::string& line) {
    return line == "simulation interrupted" || line == "tran simulation interrupted";
}

}  // namespace

SharedSpice::SharedSpice() {
    if (g_instance) throw Error("SharedSpice: one ngspice instance per process");
    const std::string name = Context::env_or("LIBNGSPICE", "libngspice.so.0");
    lib_ = ::dlopen(name.c_str(), RTLD_NOW | RTLD_LOCAL);
    if (!lib_) throw Error("SharedSpice: cannot load ngspice's shared library " + name + ": " + ::dlerror());
    auto sym = [&](const char* s) {
        void* p = ::dlsym(lib_, s);
        if (!p) throw Error(std::string("SharedSpice: ngspice's shared library has no ") + s);
        return p;
    };
    auto init = reinterpret_cast<InitFn*>(sym("ngSpice_Init"));
    auto init_sync = reinterpret_cast<InitSyncFn*>(sym("ngSpice_Init_Sync"));
    cmd_ = reinterpret_cast<int (*)(char*)>(sym("ngSpice_Command"));
    vec_info_ = reinterpret_cast<void* (*)(char*)>(sym("ngGet_Vec_Info"));
    g_instance = this;
    init(cb_text, cb_stat, cb_exit, nullptr, nullptr, cb_bg, this);
    int ident = 0;
    init_sync(cb_vsrc, nullptr, nullptr, &ident, this);
    command("set num_threads=1");
    const std::string osdi = Context::env("PDK_ROOT") + "/asap7/models/osdi/bsimcmg.osdi";
    if (!std::ifstream(osdi)) throw Error("SharedSpice: the kit's OSDI model " + osdi + " is missing");
    command("osdi " + osdi);
}

SharedSpice::~SharedSpice() {
    // the library stays loaded (ngspice's own threads and handlers may outlive a quit); the
    // process ends soon after a bench
    g_instance = nullptr;
}

void SharedSpice::on_text(const char* s) {
    log_ += strip_prefix(s ? s : "");
    log_ += '\n';
}

void SharedSpice::on_exit(int status) {
    exited_ = true;
    exit_status_ = status;
}

double SharedSpice::source_value(const std::string& name, double t) const {
    std::string key = lower(name);
    if (!key.empty() && key[0] == 'v') key = key.substr(1);
    auto it = sources_.find(key);
    if (it == sources_.end() || it->second.empty()) return 0.0;
    const auto& p = it->second;
    if (t <= p.front().t) return p.front().v;
    for (std::size_t k = 1; k < p.size(); ++k)
        if (t <= p[k].t) return p[k - 1].v + (p[k].v - p[k - 1].v) * (t - p[k - 1].t) / (p[k].t - p[k - 1].t);
    return p.back().v;
}

void SharedSpice::check_new_lines(const std::string& cmd) {
    if (exited_) {
        if (!log_path_.empty()) save_log(log_path_);
        throw Error("ngspice quit (status " + std::to_string(exit_status_) + ") during '" + cmd + "' (log " + log_path_ + ")");
    }
    std::istringstream in(log_.substr(checked_));
    checked_ = log_.size();
    // A requested halt prints "N : condition met: stop ...", then a doAnalyses line and "tran
    // simulation interrupted". The doAnalyses line reads "pause requested", except at the first
    // halt of a transient, where ngspice 45 prints "Too many iterations without convergence"
    // although the run has reached the halt and resumes normally; both are passed over there and
    // only there (run_until also checks that the halt time was reached).
    std::string line, rest;
    bool after_stop = false;
    while (std::getline(in, line)) {
        if (is_stop_line(line)) {
            after_stop = true;
            continue;
        }
        if (after_stop && (line == "doAnalyses: pause requested" ||
                           line == "doAnalyses: Too many iterations without convergence")) {
            continue;
        }
        if (after_stop && is_interrupt_line(line)) {
            after_stop = false;
            continue;
        }
        after_stop = false;
        rest += line + "\n";
    }
    const std::string bad = log_error(rest);
    if (!bad.empty()) {
        if (!log_path_.empty()) save_log(log_path_);
        throw Error("ngspice log shows: " + bad + " (command '" + cmd + "'; log " + log_path_ + ")");
    }
}

void SharedSpice::command(const std::string& cmd) {
    std::string c = cmd;
    cmd_(c.data());
    check_new_lines(cmd);
}

void SharedSpice::load(const std::string& deck_path, const std::string& log_path) {
    log_path_ = log_path;
    if (started_) {
        command("destroy all");
        command("remcirc");
    }
    sources_.clear();
    started_ = false;
    last_stop_ = 0;
    now_ = 0;
    command("source " + deck_path);
}

void SharedSpice::initial(const std::string& source, double v) {
    if (started_) throw Error("SharedSpice::initial: " + source + " after the transient started");
    auto& p = sources_[lower(source)];
    p.clear();
    p.push_back({-1.0, v});
}

void SharedSpice::set(const std::string& source, double t, double v, double edge) {
    const std::string key = lower(source);
    if (t < now_) throw Error("SharedSpice::set: " + source + " at " + num(t) + " s, before the present time " + num(now_));
    auto& p = sources_[key];
    const double v0 = source_value(key, t);
    // drop what was planned from t on, keep the value at t, then ramp
    while (!p.empty() && p.back().t >= t) p.pop_back();
    p.push_back({t, v0});
    p.push_back({t + edge, v});
}

double SharedSpice::run_until(double t, double tstep, double tstop, double tmax) {
    if (t >= tstop) throw Error("SharedSpice::run_until: " + num(t) + " s is past the stop time");
    // the last halt's condition stays true: delete it by its number (`delete all` would also drop
    // the save list, and every node would be kept)
    if (last_stop_ > 0) command("delete " + std::to_string(last_stop_));
    command("stop when time > " + num(t));
    if (!started_) {
        started_ = true;
        command("tran " + num(tstep) + " " + num(tstop) + " 0 " + num(tmax));
    } else {
        command("resume");
    }
    const double reached = last("time");
    if (!(reached >= t)) throw Error("ngspice stopped at " + num(reached) + " s, before " + num(t) + " s");
    // "N : condition met: stop ..." names the condition to delete before the next halt
    const std::size_t at = log_.rfind("condition met: stop");
    if (at == std::string::npos) throw Error("ngspice halted without reporting its stop condition");
    const std::size_t bol = log_.rfind('\n', at);
    last_stop_ = std::atoi(log_.substr(bol == std::string::npos ? 0 : bol + 1).c_str());
    if (last_stop_ <= 0) throw Error("ngspice's stop condition has no number");
    now_ = reached;
    return reached;
}

meas::Vec SharedSpice::vec(const std::string& name) const {
    std::string n = name;
    auto* vi = static_cast<VectorInfo*>(vec_info_(n.data()));
    if (!vi || !vi->v_realdata || vi->v_length <= 0) throw Error("ngspice has no vector " + name);
    return meas::Vec(vi->v_realdata, vi->v_realdata + vi->v_length);
}

double SharedSpice::last(const std::string& name) const {
    std::string n = name;
    auto* vi = static_cast<VectorInfo*>(vec_info_(n.data()));
    if (!vi || !vi->v_realdata || vi->v_length <= 0) throw Error("ngspice has no vector " + name);
    const double x = vi->v_realdata[vi->v_length - 1];
    if (!std::isfinite(x)) throw Error("ngspice's vector " + name + " ends in a value that is not finite");
    return x;
}

meas::RawFile SharedSpice::write_raw(const std::string& path) {
    std::remove(path.c_str());
    command("write " + path);
    return meas::read_raw(path);
}

void SharedSpice::save_log(const std::string& path) const {
    std::ofstream f(path);
    if (!f) throw Error("cannot write " + path);
    f << log_;
}

}  // namespace rannoch::bench
