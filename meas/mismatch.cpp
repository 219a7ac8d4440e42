// The mismatch generator (rannoch/mismatch.hpp).
#include "rannoch/mismatch.hpp"

#include <cmath>
#include <cstdio>

namespace rannoch::meas {

namespace {

// splitmix64: a well-mixed 64-bit permutation.
std::uint64_t mix(std::uint64_t x) {
    x += 0x9e3779b97f4a7c15ULL;
    x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ULL;
    x = (x ^ (x >> 27)) * 0x94d049bb133111ebULL;
    return x ^ (x >> 31);
}

// FNV-1a of the key.
std::uint64_t fnv(const std::string& s) {
    std::uint64_t h = 0xcbf29ce484222325ULL;
    for (unsigned char c : s) {
        h ^= c;
        h *= 0x100000001b3ULL;
    }
    return h;
}

// A uniform deviate in (0, 1) from 53 bits.
double unit_open(std::uint64_t x) { return (static_cast<double>(x >> 11) + 0.5) / 9007199254740992.0; }

}  // namespace

double seeded_normal(std::uint64_t seed, const std::string& key) {
    const std::uint64_t h = mix(mix(seed) ^ fnv(key));
    const double u1 = unit_open(mix(h ^ 0x1ULL));
    const double u2 = unit_open(mix(h ^ 0x2ULL));
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

std::vector<Offset> draw_offsets(const std::vector<FlatDevice>& devices, std::uint64_t seed, double sigma1) {
    std::vector<Offset> out;
    out.reserve(devices.size());
    for (const FlatDevice& d : devices) {
        const double area = d.nfin * d.nf * d.m;
        if (!(area > 0)) throw Error("mismatch: " + d.path + " has no fins");
        Offset o;
        o.path = d.path;
        o.sigma = sigma1 / std::sqrt(area);
        o.delvt = seed == 0 ? 0.0 : o.sigma * seeded_normal(seed, d.path);
        out.push_back(o);
    }
    return out;
}

std::string alter_lines(const std::vector<Offset>& offsets) {
    std::string out;
    char b[64];
    for (const Offset& o : offsets) {
        std::snprintf(b, sizeof b, "%.6g", o.delvt);
        out += "alter @" + o.path + "[delvtrand]=" + b + "\n";
    }
    return out;
}

}  // namespace rannoch::meas
