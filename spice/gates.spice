* ==============================================================================
* gates.spice   static gates for the macro's periphery
* ==============================================================================
* Widths in um. Every device has the kit's least length, and its junctions
* are drawn as the kit's xschem symbols draw them, with one contact's worth of
* diffusion beyond the gate edge. The defaults are least width for nfets and
* for pfets off the critical path; a pfet stack is widened by its height so
* that the gate rises about as fast as it falls.

.param gate_length=0.15 least_width=0.42 diffusion=0.29

* ------------------------------------------------------------------------------
* Inverter and buffers
* ------------------------------------------------------------------------------

* least width both, off the critical paths
.subckt inv a y vdd vss wn={least_width} wp={least_width}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends

* two stages, the second sized by the caller and by default twice least
* width, with its pfet half as wide again for the pfet's lower mobility
.subckt buf a y vdd vss wn={2*least_width} wp={3*least_width}
xi1 a m vdd vss inv wn={least_width} wp={1.5*least_width}
xi2 m y vdd vss inv wn={wn} wp={wp}
.ends

* ------------------------------------------------------------------------------
* NAND
* ------------------------------------------------------------------------------

* stack of two at least width, the slower fall accepted
.subckt nand2 a b y vdd vss wn={least_width} wp={least_width}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnb m1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends

* stack of three at 1.5 times least width
.subckt nand3 a b c y vdd vss wn={1.5*least_width} wp={least_width}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends

* stack of four at twice least width
.subckt nand4 a b c d y vdd vss wn={2*least_width} wp={least_width}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnd m3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends

* ------------------------------------------------------------------------------
* NOR
* ------------------------------------------------------------------------------

* pfet stack of two at twice least width
.subckt nor2 a b y vdd vss wn={least_width} wp={2*least_width}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpb y b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends

* pfet stack of three at three times least width
.subckt nor3 a b c y vdd vss wn={least_width} wp={3*least_width}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends

* pfet stack of four held at three times least width, to keep its inputs light
.subckt nor4 a b c d y vdd vss wn={least_width} wp={3*least_width}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnd y d vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpc m3 c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpd y d m3 vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends

* ------------------------------------------------------------------------------
* AND and OR
* ------------------------------------------------------------------------------

* wn and wp size the output stage, wn1 and wp1 the NAND
.subckt and2 a b y vdd vss wn={least_width} wp={least_width} wn1={least_width} wp1={least_width}
xg a b m vdd vss nand2 wn={wn1} wp={wp1}
xo m y vdd vss inv wn={wn} wp={wp}
.ends

.subckt and3 a b c y vdd vss wn={least_width} wp={least_width}
xg a b c m vdd vss nand3
xo m y vdd vss inv wn={wn} wp={wp}
.ends

.subckt or2 a b y vdd vss
xg a b m vdd vss nor2
xo m y vdd vss inv
.ends

.subckt or4 a b c d y vdd vss
xg a b c d m vdd vss nor4
xo m y vdd vss inv
.ends

* ------------------------------------------------------------------------------
* Operation select
* ------------------------------------------------------------------------------
* y low while en and (hold or both a and b); it sets from a and b and then
* holds through its own inverse until en falls.
* Stacks of three at twice least width, on the path from req.

.subckt select en hold a b y vdd vss wn={2*least_width} wp={2*least_width}
xne y en m1 vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnh m1 hold vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xna m1 a m2 vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xnb m2 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={gate_length} ad={wn*diffusion} as={wn*diffusion} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xpe y en vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xph m3 hold vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpa y a m3 vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
xpb y b m3 vdd sky130_fd_pr__pfet_01v8 w={wp} l={gate_length} ad={wp*diffusion} as={wp*diffusion} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends
