// rannoch/netlist.hpp: a reader for the project's own SPICE netlists (spice/*.sp, benches/*.sp) and
// the two rules built on it: the junction rule (every transistor's asej adej psej pdej from its fin
// count and the diffusions it shares) and the flattened transistor list that the mismatch
// generator (rannoch/mismatch.hpp) draws for.
//
// The reader knows the subset the project writes: full-line comments (*), inline comments ($),
// continuation lines (+), .subckt/.ends with ports and default parameters, .param, .include,
// .control/.endc (skipped), .model/.lib/.options and other dot lines (skipped); element lines by
// their first letter. Expressions in braces are evaluated with + - * / ( ), numbers with SPICE
// suffixes and parameter names; anything else (a function call, an unknown name) throws
// rannoch::meas::Error when the value is needed.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "rannoch/raw.hpp"

namespace rannoch::meas {

// One element line after continuation lines are joined and comments dropped.
struct Element {
    std::string name;                          // as written, e.g. "N1", "Xs1"
    std::vector<std::string> nodes;            // N: d g s b (any other OSDI device: its nodes); X: the ports; R, C, V...: two nodes
    std::string model;                         // N: the model; X: the subcircuit's name
    std::vector<std::pair<std::string, std::string>> params;  // name=value, in order, names lower case
    int line = 0;                              // first physical line (1-based) in its file
    std::string file;
};

struct Subckt {
    std::string name;                          // lower case
    std::vector<std::string> ports;
    std::map<std::string, std::string> defaults;  // parameter defaults from the .subckt line
    std::vector<Element> elements;
    std::string file;
    int line = 0;
};

struct Netlist {
    std::map<std::string, Subckt> subckts;     // by lower-case name
    std::vector<Element> top;                  // elements outside any subcircuit
    std::map<std::string, std::string> params; // top-level .param name -> expression (lower case)
};

// Parses text (origin names it in messages). With follow_includes, .include lines are read too,
// relative to the including file's folder; the kit's model files (a path holding "/models/") are
// skipped. A subcircuit defined twice throws.
void parse_netlist_text(Netlist& into, const std::string& text, const std::string& origin, bool follow_includes);
Netlist parse_netlist_files(const std::vector<std::string>& paths, bool follow_includes = true);

// Evaluates a value ("6", "20n", "{2*k}", "{tm}") with the given parameters, looked up in order:
// scope first, then globals. Throws Error on an unknown name, a function call or a syntax error.
double eval_value(const std::string& value, const std::map<std::string, double>& scope,
                  const std::map<std::string, double>& globals = {});
// A number with an optional SPICE suffix (f p n u m k meg g t, any case, trailing unit letters
// ignored as SPICE does); throws on anything else.
double spice_number(const std::string& text);

// ---- the junction rule -----------------------------------------------------------------------
// Fin pitch 27 nm; a diffusion's length along the channel is ld = 27 nm (half the contacted gate
// pitch of 54 nm: a contacted diffusion lies between two gates and is shared with the neighbour).
// Each source or drain of an N device with nfin fins (nf fingers: nfin*nf fins in all):
//   contacted: area = nfin*nf * fp * ld, perimeter = nfin*nf * fp + 2 * ld (the edges not under
//              the gate);
//   shared:    a node that is the source or drain of exactly two transistors (two different
//              devices) and nothing else but capacitors (no gate, no port, no other element) is
//              one uncontacted diffusion between two gates of one stack: counted once, so each of
//              the two carries half its area, nfin*nf * fp * ld / 2, and half its two open sides,
//              ld.
constexpr double kFinPitch = 27e-9;
constexpr double kDiffLength = 27e-9;

struct Junctions {
    double asej, adej, psej, pdej;
};

// The rule's values for every transistor (an N element of a kit model, nmos_* or pmos_*) of the netlist's subcircuits and top level, keyed by
// "file:line". Devices whose nfin or nf can't be evaluated throw.
std::map<std::string, Junctions> junction_rule(const Netlist& net);

// The four parameters as the rule writes them: "asej=... adej=... psej=... pdej=...".
std::string junction_text(const Junctions& j);

// Rewrites one file's N lines so that each carries exactly the rule's four parameters (placed
// before the inline comment). Returns the new text. A transistor line continued with + throws.
std::string apply_junction_rule(const std::string& text, const std::string& origin);

// The lines of a file whose transistors break the rule ("file:line: expected ..."); empty when all
// follow it.
std::vector<std::string> check_junction_rule(const std::string& text, const std::string& origin);

// ---- flattening for mismatch -----------------------------------------------------------------
struct FlatDevice {
    std::string path;  // ngspice's flattened instance name, lower case: "n1", "n.xpll.xcp.xl0.nsrc"
    double nfin = 1, nf = 1, m = 1;
};

// Every transistor under the netlist's top-level elements, hierarchy expanded, with nfin, nf and m
// evaluated in each instance's scope (subcircuit defaults, then the instance line's values, then
// the top-level .params and `globals`). The m of an X line multiplies the m of what it holds.
std::vector<FlatDevice> flatten_transistors(const Netlist& net, const std::map<std::string, double>& globals = {});

}  // namespace rannoch::meas
