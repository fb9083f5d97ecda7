# Devices and passives

Every transistor is an ASAP7 LVT FinFET (nmos_lvt, pmos_lvt) with L = 20 nm, sized in fins. The
schematics place them through the project's symbols xschem/devices/nfet.sym and pfet.sym, which
write each device as the kit's cell netlists do (l and nfin) and add the source and drain diffusion
geometry that BSIM-CMG takes: aseo = adeo = nfin x 7.29e-16 m2 (one 27 nm fin pitch by a 27 nm
diffusion) and pseo = pdeo = nfin x 54 nm. The kit's model cards leave their junction section
empty, so these areas meet BSIM-CMG's default junction parameters. We checked what that gives on a
4-fin nmos_lvt at 0.35 V drain bias (private AC run at tt): 45.1 aF at the drain without the
geometry and 47.6 aF with an area of 1e-14 m2, so the junctions add almost nothing and the device's
own overlap and fringe capacitances dominate. The instance names start with N, as the OSDI model
needs.

Resistors and capacitors are ideal elements, since the kit has none. Each is written R*{rscale} or
C*{cscale}, so that the corners spread them 15 % either way. Every net of a leaf cell but its
supplies carries {cwire*cscale} (0.15 fF). The four long nets carry the estimates of spice/wire.spice
(driver to pad 5 fF, replica to hyb 1.25 fF, clock to each slicer 4 fF, clock pad to ckterm 5 fF).
The kit has no pad or ESD device either, so each pad is 150 fF*cscale.

Binary weights inside a block are the subcircuit parameter weight (txseg), not an instance's m=.
ngspice applies m= to the resistors and capacitors inside a subcircuit but not to OSDI transistors
(doc/notes/tx-multiplier.md).

The leaf-cell schematics were written by small Python scripts under xschem/generators (one folder a
block), which place each device with lab_pins on its pins and the reason for its size beside it.
Each .sch says which script wrote it, and `make schematics` reruns them. The committed .sch files
are what the build netlists; rerunning the scripts gave the same files.
