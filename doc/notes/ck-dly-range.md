# ck: ckdly needs six code bits (ph5..ph0), not five

**What failed.** R2 asks for at least 1 UI (62.5 ps) of delay beyond the code-0 delay at ff, in steps
of at most 3 ps at every corner. With five bits (31 steps) the mean step at ff must be at least 2.02
ps, so the largest step at ss may be at most 1.49 times the mean ff step, with nothing left for
unequal steps.

**Cause.** Capacitor, process and supply all slow the step at ss. Ideal capacitors carry cscale (1.15
at ss against 0.85 at ff, a ratio of 1.35) on top of the drive ratio of about 1.8 to 2.0, so an
inverter loaded by switched ideal capacitors has a step ratio of 2.3 to 2.7 (exploratory unit test,
not kept, 2-fin driver: 1 fF*cscale adds 4.0 ps at ff and 10.9 ps at ss on a rising node). MOS gate
capacitance helps: the ss card's oxide is thicker (eot 1.25 nm against 0.75 nm at ff), so a MOS load
grows less slow at ss than the drive does. Our chosen unit (NMOS switch, PMOS gate capacitor, tie)
gave a ratio of about 1.4 in the unit test, and the full line gives a mean step of 1.81 ps at ss
against 1.17 ps at ff (1.55), and a largest ss step of 2.11 ps, 1.81 times the mean ff step, once
unequal steps are counted (the wire capacitance of each unit carries cscale, and the steps grow with
code). Five bits would need 1.49 or less. The earlier varactor line that did reach a ratio near 1.2
failed for another reason (doc/notes/ck-dly-varactor.md).

**Fix.** Six bits, ph5..ph0 (63 steps): the ff span needs only 0.99 ps a step, and the line is sized
for 1.17 ps (span 73.6 ps at ff, 18 % over R2) while its largest ss step is 2.11 ps (30 % under the
limit). Figures: `make netlists && signoff sim signoff/dael.toml ckdly --corner ff` and `--corner ss`,
see doc/ckrx.md. The lane's ph field and lane_cal's phase scan must be six bits wide.

The binary-load line that replaced the equal units keeps the range: 73.3 ps at ff with a mean step of
1.16 ps, and a largest step of 2.35 ps at ss (Forwarded-clock receiver, section Results).
