* Ring of eleven self-bias inverter stages
.subckt sbi_ring osc oscb vddr vss

* stages
* osc and oscb stand for n1 and n2
x1 n11 osc vddr vss sbi_stage
x2 osc oscb vddr vss sbi_stage
x3 oscb n3 vddr vss sbi_stage
x4 n3 n4 vddr vss sbi_stage
x5 n4 n5 vddr vss sbi_stage
x6 n5 n6 vddr vss sbi_stage
x7 n6 n7 vddr vss sbi_stage
x8 n7 n8 vddr vss sbi_stage
x9 n8 n9 vddr vss sbi_stage
x10 n9 n10 vddr vss sbi_stage
x11 n10 n11 vddr vss sbi_stage

* wires between neighbours, 30 um at 0.1 fF/um
cw1 osc vss 3f
cw2 oscb vss 3f
cw3 n3 vss 3f
cw4 n4 vss 3f
cw5 n5 vss 3f
cw6 n6 vss 3f
cw7 n7 vss 3f
cw8 n8 vss 3f
cw9 n9 vss 3f
cw10 n10 vss 3f
* return wire from the last stage past all eleven
cw11 n11 vss 33f
.ends sbi_ring
