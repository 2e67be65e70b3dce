* Detector column core

.include pixel.spice

* tree inverter
.subckt column_tree_inverter in out vdd vss wn=1 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends column_tree_inverter

* tree wire, met2 0.3 um wide
* Resistance follows the kit's corner sheet value rm2 (0.42 ohm/um typical).
* Capacitance is 0.2 fF/um: area and fringe 0.08, both sidewalls at minimum
* space to the partner tree and a shield 0.1, crossings 0.02.
.subckt column_tree_wire a b vss length=25
r1 a b {rm2*length/0.3}
c1 a vss {length*0.1f}
c2 b vss {length*0.1f}
.ends column_tree_wire

* line wire, met3 1 um wide
* Resistance follows rm3 (0.047 ohm/um typical). Capacitance is 0.22 fF/um:
* area and fringe 0.095, the neighbouring line 0.075, crossings 0.05.
.subckt column_line_wire a b vss length=25
r1 a b {rm3*length/1.0}
c1 a vss {length*0.11f}
c2 b vss {length*0.11f}
.ends column_line_wire

* one clock tree, root at the middle of the column
* Only rising edges are timed. Each level is skewed toward the device that
* carries the rising edge at the clock pins (root and limb pull down, branch
* and leaf pull up), which buys matching area at a small input load.
.subckt column_tree root leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 vdd vss

* buffer the root, about 6 fF at the input
xroot root trunk vdd vss column_tree_inverter wn=2.4 wp=2.4

* run the trunk to the quarter points, 50 um each way
xwire_a trunk branch_a vss column_tree_wire length=50
xwire_b trunk branch_b vss column_tree_wire length=50
xbranch_a branch_a limb_a vdd vss column_tree_inverter wn=1.5 wp=5
xbranch_b branch_b limb_b vdd vss column_tree_inverter wn=1.5 wp=5

* split to the pixel pairs, 25 um each way
xwire_aa limb_a twig_aa vss column_tree_wire length=25
xwire_ab limb_a twig_ab vss column_tree_wire length=25
xwire_ba limb_b twig_ba vss column_tree_wire length=25
xwire_bb limb_b twig_bb vss column_tree_wire length=25
xlimb_aa twig_aa stem_aa vdd vss column_tree_inverter wn=2 wp=2.4
xlimb_ab twig_ab stem_ab vdd vss column_tree_inverter wn=2 wp=2.4
xlimb_ba twig_ba stem_ba vdd vss column_tree_inverter wn=2 wp=2.4
xlimb_bb twig_bb stem_bb vdd vss column_tree_inverter wn=2 wp=2.4

* split to the leaf buffers, 12.5 um each way
xwire_0 stem_aa tip0 vss column_tree_wire length=12.5
xwire_1 stem_aa tip1 vss column_tree_wire length=12.5
xwire_2 stem_ab tip2 vss column_tree_wire length=12.5
xwire_3 stem_ab tip3 vss column_tree_wire length=12.5
xwire_4 stem_ba tip4 vss column_tree_wire length=12.5
xwire_5 stem_ba tip5 vss column_tree_wire length=12.5
xwire_6 stem_bb tip6 vss column_tree_wire length=12.5
xwire_7 stem_bb tip7 vss column_tree_wire length=12.5

* drive each clock pin from beside its pixel, 10 um across
xleaf0 tip0 drive0 vdd vss column_tree_inverter wn=1 wp=3
xleaf1 tip1 drive1 vdd vss column_tree_inverter wn=1 wp=3
xleaf2 tip2 drive2 vdd vss column_tree_inverter wn=1 wp=3
xleaf3 tip3 drive3 vdd vss column_tree_inverter wn=1 wp=3
xleaf4 tip4 drive4 vdd vss column_tree_inverter wn=1 wp=3
xleaf5 tip5 drive5 vdd vss column_tree_inverter wn=1 wp=3
xleaf6 tip6 drive6 vdd vss column_tree_inverter wn=1 wp=3
xleaf7 tip7 drive7 vdd vss column_tree_inverter wn=1 wp=3
xpin0 drive0 leaf0 vss column_tree_wire length=10
xpin1 drive1 leaf1 vss column_tree_wire length=10
xpin2 drive2 leaf2 vss column_tree_wire length=10
xpin3 drive3 leaf3 vss column_tree_wire length=10
xpin4 drive4 leaf4 vss column_tree_wire length=10
xpin5 drive5 leaf5 vss column_tree_wire length=10
xpin6 drive6 leaf6 vss column_tree_wire length=10
xpin7 drive7 leaf7 vss column_tree_wire length=10

.ends column_tree

.subckt column_core win_open win_close quench_b bias anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ q_open0 q_open1 q_open2 q_open3 q_open4 q_open5 q_open6 q_open7
+ q_close0 q_close1 q_close2 q_close3 q_close4 q_close5 q_close6 q_close7 vdd vss

* distribute the window edges, drawn as a matched pair
xtree_open win_open clk_open0 clk_open1 clk_open2 clk_open3 clk_open4 clk_open5 clk_open6 clk_open7 vdd vss column_tree
xtree_close win_close clk_close0 clk_close1 clk_close2 clk_close3 clk_close4 clk_close5 clk_close6 clk_close7 vdd vss column_tree

* run the bias line from the driver, one pitch beyond pixel 0
xbias_0 bias bias0 vss column_line_wire length=25
xbias_1 bias0 bias1 vss column_line_wire length=25
xbias_2 bias1 bias2 vss column_line_wire length=25
xbias_3 bias2 bias3 vss column_line_wire length=25
xbias_4 bias3 bias4 vss column_line_wire length=25
xbias_5 bias4 bias5 vss column_line_wire length=25
xbias_6 bias5 bias6 vss column_line_wire length=25
xbias_7 bias6 bias7 vss column_line_wire length=25

* run the quench line beside it
xquench_0 quench_b quench_b0 vss column_line_wire length=25
xquench_1 quench_b0 quench_b1 vss column_line_wire length=25
xquench_2 quench_b1 quench_b2 vss column_line_wire length=25
xquench_3 quench_b2 quench_b3 vss column_line_wire length=25
xquench_4 quench_b3 quench_b4 vss column_line_wire length=25
xquench_5 quench_b4 quench_b5 vss column_line_wire length=25
xquench_6 quench_b5 quench_b6 vss column_line_wire length=25
xquench_7 quench_b6 quench_b7 vss column_line_wire length=25

* place the pixels at 25 um pitch
xpix0 anode0 quench_b0 bias0 clk_open0 clk_close0 q_open0 q_close0 vdd vss pixel
xpix1 anode1 quench_b1 bias1 clk_open1 clk_close1 q_open1 q_close1 vdd vss pixel
xpix2 anode2 quench_b2 bias2 clk_open2 clk_close2 q_open2 q_close2 vdd vss pixel
xpix3 anode3 quench_b3 bias3 clk_open3 clk_close3 q_open3 q_close3 vdd vss pixel
xpix4 anode4 quench_b4 bias4 clk_open4 clk_close4 q_open4 q_close4 vdd vss pixel
xpix5 anode5 quench_b5 bias5 clk_open5 clk_close5 q_open5 q_close5 vdd vss pixel
xpix6 anode6 quench_b6 bias6 clk_open6 clk_close6 q_open6 q_close6 vdd vss pixel
xpix7 anode7 quench_b7 bias7 clk_open7 clk_close7 q_open7 q_close7 vdd vss pixel

.ends column_core
