* Lossless stand-in of the package (four uncoupled 50 ohm lines, 130 ps), a test case for the lane script.
.subckt package na nv nb nck fa fv fb fck
ta na 0 fa 0 z0=50 td=130p
tv nv 0 fv 0 z0=50 td=130p
tb nb 0 fb 0 z0=50 td=130p
tck nck 0 fck 0 z0=50 td=130p
.ends
