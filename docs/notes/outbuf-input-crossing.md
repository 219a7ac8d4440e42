# outbuf: clk_out followed the ring's own output duty

**Seen.** The dcc bench at ff (`signoff sim signoff/rannoch.toml dcc --corner ff`, schematic, the
outbuf of commit e97ee24 with inverters on ckp and ckn and a weak cross-coupled pair between them):
seed 9's untrimmed duty was 28.8 %, both flip codes sat at 63, and the trimmed duty was 36.4 %; the
other nine seeds trimmed to 49.5-50.5 %. That seed's oscillator runs at band 0 near the top of the
control window (0.44 V), and ckp's own crossing duty there was 21 % (read from the bench's raw file;
the other seeds' ckp 32-40 %, their clk_out 46.7-55.6 % untrimmed). At tt the same seed gave
43.5 % untrimmed and trimmed to 50.7 % with flip0 at 59.

**Cause.** Each input inverter passes its own input's duty; the weak cross-coupled pair pulls ap
and an towards antiphase but only partly, so clk_out kept a share of ckp's duty error: with ideal
ckp and ckn of 25 % duty (each the other shifted by half a period) clk_out at code 32 moved by
-3.1 % at ff against 50 % pulses (benches/dcc_outbuf_dev.sp with its pulses narrowed, design-time
runs, the duty read over 1.0-2.9 ns).

**Fix.** The input stage is an NMOS pair (2 fins each, as much gate on ckp and ckn as the former
inverters) with a PMOS mirror load and a tail whose gate is at vdd: ap switches where ckp and ckn
cross. For ckn equal to ckp half a period later, ckp - ckn changes sign every half period whatever
the shape of each, so the ring's output duty drops out. The same runs, 25 % against 50 % input
duty: +0.9 % (tt), +1.7 % (ss), +0.7 % (ff). The mirror makes ap's rising edge slower than its
falling one, which raised code 32 at ss to 54.9 % (benches/dcc_outbuf_dev.sp as committed); the
trim takes that out (range from code 32 at ss -17.7 / +16.0 %).

**What the oscillator then did.** In the dcc bench (runs/dcc-times.txt) the untrimmed duties rose
by about 3.5 % at tt and ff against the former input stage (tt 48.6-57.7 %): the ring's two outputs
do not cross exactly half a period apart (its output buffers and its mismatch), and ckp's own duty
no longer pulls the other way. Seed 9 (ckp at 21 % at ff) now trims like the others; seed 2 moved
the other way (ff: 59.1 % untrimmed, both flip codes at the range's low end).

**Left.** The ring's two outputs are not exactly half a period apart under mismatch; what they
differ by still reaches clk_out. The oscillator bench's figures were measured with the former
input stage as the ring's load (1 fin of each kind on ckp and ckn; now 2 NMOS fins).
