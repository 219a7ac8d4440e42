# model: a phase step read as T − φ when fb's first edge comes before the reference's

**Run.** The model's unit tests (`build/bin/meas_tests model_`, tests/unit/test_model_loop.cpp), an
open loop with the oscillator flat at 16 × f_ref and the pump on, fb placed to lead the reference by
100 ps and 150 ps: the pump's charge per cycle came out as +30 times the expected (negative) charge,
and `wide` was set where fb led by 50 ps.

**Cause.** Not a fault of the model but of the start: the reference's first edge came at t = 20 ps
and fb's first edge one period minus 100 ps later, so the PFD saw the reference first, set up, and
ended it at fb's edge: a pairing of φ = T − 100 ps. Every later pair kept that order, as the
edge-detector PFD does (the first edge after an idle state leads), so an open loop holds a
"fb lagging by T − φ" state for good; closed, the loop would slip a cycle to leave it. The
transistor PFD behaves the same way, so a step-response comparison depends on which edge comes
first after the pump is enabled.

**Fix.** The tests place fb's first edge after the reference's first edge when fb is to lag, and
just before it when fb is to lead (the reference's first edge one period later). The model's
`step_response` (model/include/rannoch/lock_runs.hpp) does the same for the loop bench's
comparison: the first fb edge lands phi0 after the first reference edge at the PFD, the first
count's modulus stretched to put it there, so that the PFD's first pairing is the step itself.
