* Detector column core

.include pixel.spice

* Only rising edges at the clock pins are timed. Each tree level is skewed toward the
* device that carries that edge (root and limb pull down, branch and leaf pull up), which
* buys matching area at a small input load. The wires are drawn, so the layout carries them.

* root buffer, about 6 fF at the input
.subckt column_tree_root in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends column_tree_root

* quarter-point buffer
.subckt column_tree_branch in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends column_tree_branch

* pixel-pair buffer
.subckt column_tree_limb in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends column_tree_limb

* clock pin driver beside each pixel
.subckt column_tree_leaf in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends column_tree_leaf

* one clock tree, root at the middle of the column
.subckt column_tree root leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 vdd vss
xroot root trunk vdd vss column_tree_root
xbranch_a trunk limb_a vdd vss column_tree_branch
xbranch_b trunk limb_b vdd vss column_tree_branch
xlimb_aa limb_a stem_aa vdd vss column_tree_limb
xlimb_ab limb_a stem_ab vdd vss column_tree_limb
xlimb_ba limb_b stem_ba vdd vss column_tree_limb
xlimb_bb limb_b stem_bb vdd vss column_tree_limb
xleaf0 stem_aa leaf0 vdd vss column_tree_leaf
xleaf1 stem_aa leaf1 vdd vss column_tree_leaf
xleaf2 stem_ab leaf2 vdd vss column_tree_leaf
xleaf3 stem_ab leaf3 vdd vss column_tree_leaf
xleaf4 stem_ba leaf4 vdd vss column_tree_leaf
xleaf5 stem_ba leaf5 vdd vss column_tree_leaf
xleaf6 stem_bb leaf6 vdd vss column_tree_leaf
xleaf7 stem_bb leaf7 vdd vss column_tree_leaf
.ends column_tree

.subckt column_core win_open win_close quench_b bias anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ q_open0 q_open1 q_open2 q_open3 q_open4 q_open5 q_open6 q_open7
+ q_close0 q_close1 q_close2 q_close3 q_close4 q_close5 q_close6 q_close7 vdd vss

* distribute the window edges, drawn as a matched pair
xtree_open win_open clk_open0 clk_open1 clk_open2 clk_open3 clk_open4 clk_open5 clk_open6 clk_open7 vdd vss column_tree
xtree_close win_close clk_close0 clk_close1 clk_close2 clk_close3 clk_close4 clk_close5 clk_close6 clk_close7 vdd vss column_tree

* place the pixels on the bias and quench lines
xpix0 anode0 quench_b bias clk_open0 clk_close0 q_open0 q_close0 vdd vss pixel
xpix1 anode1 quench_b bias clk_open1 clk_close1 q_open1 q_close1 vdd vss pixel
xpix2 anode2 quench_b bias clk_open2 clk_close2 q_open2 q_close2 vdd vss pixel
xpix3 anode3 quench_b bias clk_open3 clk_close3 q_open3 q_close3 vdd vss pixel
xpix4 anode4 quench_b bias clk_open4 clk_close4 q_open4 q_close4 vdd vss pixel
xpix5 anode5 quench_b bias clk_open5 clk_close5 q_open5 q_close5 vdd vss pixel
xpix6 anode6 quench_b bias clk_open6 clk_close6 q_open6 q_close6 vdd vss pixel
xpix7 anode7 quench_b bias clk_open7 clk_close7 q_open7 q_close7 vdd vss pixel

.ends column_core
