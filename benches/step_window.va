// step_window: a bench helper, no circuit. It bounds ngspice's time step to hmax inside a window
// of width `width` that opens at tw and every period after, and lets the step grow to the next
// window's opening outside it. Compiled by OpenVAF (mk/stepwin.mk) into build/osdi/step_window.osdi;
// the spe bench's PFD decks (benches/spe_loop.sp, spe_search.sp) load it with pre_osdi and place
// one instance on ground.
//
// Why: in lock both PFD halves run their delay chains on the clocks' falling edges together; about
// 90 ps after ref's falling edge at ff the fb half's clear stack (la, a NAND4 of c9, c12b, oc13,
// oxsb in spice/pfd.sp) has its inner nodes ln1..ln3 cut off at both ends (c9 and oxsb low) while
// its two middle gates swing in opposite directions (its own c12b rising, the ref half's c13
// falling). At a step of 4 ps or more ngspice's Newton iteration on those nodes ran away (volts,
// then NaN); ngspice hands an OSDI device the last iterate as its next starting point, so every
// retry at a smaller step began from the NaN and the run stopped ("timestep too small").
// A 2 ps largest step over the chains' falling-edge run removes it
// (docs/notes/spe-ff-closed-stop.md).
`include "disciplines.vams"

module step_window(p);
    inout p;
    electrical p;
    parameter real period = 1.0 / 300e6 from (0:inf);  // the reference period
    parameter real tw = 0;                              // the first window's opening
    parameter real width = 250e-12 from (0:inf);       // the window's width
    parameter real hmax = 2e-12 from (0:inf);          // the largest step inside it
    real ph, left;
    analog begin
        // time since the last opening (the first window's phase before tw as well)
        ph = $abstime - tw - floor(($abstime - tw) / period) * period;
        if (ph < width) begin
            $bound_step(hmax);
        end else begin
            // outside: at most to the next opening, so that no step crosses into the window
            left = period - ph;
            $bound_step(left > hmax ? left : hmax);
        end
        I(p) <+ 0;
    end
endmodule
