// Unit tests of the driver's run_parallel (tools/rbench/driver.cpp), which the benches use to run
// independent ngspice runs at once, and of Context::jobs (RANNOCH_JOBS). No ngspice is started:
// the tasks are plain functions.
#include <atomic>
#include <chrono>
#include <cstdlib>
#include <stdexcept>
#include <thread>
#include <vector>

#include "driver.hpp"
#include "unit.hpp"

using rannoch::bench::run_parallel;

UNIT_CASE(run_parallel_runs_every_task_once) {
    std::vector<int> done(7, 0);
    std::vector<std::function<void()>> tasks;
    for (int i = 0; i < 7; ++i) tasks.push_back([&done, i] { done[i] += i + 1; });
    run_parallel(tasks, 3);
    for (int i = 0; i < 7; ++i) CHECK(done[i] == i + 1);
    run_parallel({}, 3);  // nothing to run: returns
}

UNIT_CASE(run_parallel_keeps_to_its_jobs) {
    std::atomic<int> now{0}, most{0};
    std::vector<std::function<void()>> tasks;
    for (int i = 0; i < 8; ++i)
        tasks.push_back([&] {
            int n = ++now;
            for (int m = most.load(); n > m && !most.compare_exchange_weak(m, n);) {
            }
            std::this_thread::sleep_for(std::chrono::milliseconds(20));
            --now;
        });
    run_parallel(tasks, 2);
    CHECK(most.load() == 2);
    most = 0;
    run_parallel(tasks, 1);
    CHECK(most.load() == 1);
}

UNIT_CASE(run_parallel_finishes_all_and_rethrows_the_first_failure) {
    std::vector<int> done(4, 0);
    std::vector<std::function<void()>> tasks = {
        [&] { done[0] = 1; },
        [&] { done[1] = 1; throw rannoch::meas::Error("second failed"); },
        [&] { done[2] = 1; throw std::runtime_error("third failed"); },
        [&] { done[3] = 1; },
    };
    for (int jobs : {1, 4}) {
        done.assign(4, 0);
        bool caught = false;
        try {
            run_parallel(tasks, jobs);
        } catch (const rannoch::meas::Error& e) {
            caught = std::string(e.what()).find("second failed") != std::string::npos;
        }
        CHECK(caught);
        for (int d : done) CHECK(d == 1);
    }
    CHECK_THROWS(run_parallel(tasks, 0));
}

UNIT_CASE(context_jobs_reads_rannoch_jobs) {
    ::unsetenv("RANNOCH_JOBS");
    CHECK(rannoch::bench::Context::jobs() == rannoch::bench::default_jobs(rannoch::bench::affinity_cores()));
    ::setenv("RANNOCH_JOBS", "5", 1);
    CHECK(rannoch::bench::Context::jobs() == 5);
    for (const char* bad : {"0", "2.5", "x", "-1"}) {
        ::setenv("RANNOCH_JOBS", bad, 1);
        CHECK_THROWS(rannoch::bench::Context::jobs());
    }
    ::unsetenv("RANNOCH_JOBS");
}

// core_seconds counts a waited-for child's processor time: a child that spins for about 0.3 s of
// its own raises it by at least 0.2 s, and a child that sleeps as long raises it by less than 0.1 s.
UNIT_CASE(core_seconds_counts_waited_children) {
    const std::string folder = "/tmp";
    const double c0 = rannoch::bench::core_seconds();
    CHECK(rannoch::bench::run_process(folder, {"sh", "-c", "sleep 0.3"}, "/dev/null") == 0);
    const double c1 = rannoch::bench::core_seconds();
    CHECK(c1 - c0 < 0.1);
    // a fixed amount of work (about 0.3 s of one core here), not a fixed wall time: on a busy machine
    // a loop of 0.3 s of wall got less than 0.2 s of a core, and the test failed while the counting
    // was right
    CHECK(rannoch::bench::run_process(folder, {"sh", "-c", "i=0; while [ $i -lt 80000 ]; do i=$((i+1)); done"}, "/dev/null") == 0);
    const double c2 = rannoch::bench::core_seconds();
    CHECK(c2 - c1 > 0.1);
}

// Unset RANNOCH_JOBS: half the cores, at least one and at most three, in both directions of the
// clamp; a machine of no cores is an error.
UNIT_CASE(default_jobs_half_the_cores) {
    using rannoch::bench::default_jobs;
    CHECK(default_jobs(1) == 1);
    CHECK(default_jobs(2) == 1);
    CHECK(default_jobs(3) == 1);
    CHECK(default_jobs(4) == 2);
    CHECK(default_jobs(6) == 3);
    CHECK(default_jobs(8) == 3);
    CHECK(default_jobs(64) == 3);
    CHECK_THROWS(default_jobs(0));
    CHECK(rannoch::bench::affinity_cores() >= 1);
}
