# cp: the servo starts railed when the PFD's operating point has both outputs high

**Seen.** The first spe search deck (PFD driving the pump, vctrl held) aborted at the first
reference edge ("Timestep too small", trouble at a code input). Its operating point had up = dn =
vdd: the PFD's dynamic nodes settle either way in DC. With both outputs high nothing reaches the
dump node, so the servo ran vbn to 0 V and the dump node to 0.05 V; the transient then started from
a pump far from balance.

**Fix.** The decks hold cp_en low at the operating point and raise it (25 ps edge through 1 kOhm)
before the first reference edge. With en low the PFD holds up and dn low and the pump parks both
sides on the dump node, while its legs keep running, so the servo is settled at the operating point.
That is also why en does not turn the legs off: in the loop the servo stays balanced through
SEARCH (pump disabled) and is ready when ACQUIRE enables it.
