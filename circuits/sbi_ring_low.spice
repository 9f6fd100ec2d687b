* Ring of eleven low-input self-bias inverter stages
.subckt sbi_ring_low osc oscb vddr vss

* stages
* osc and oscb stand for n1 and n2, two adjacent nodes for the clock buffer
x1 n11 osc vddr vss sbi_stage_low
x2 osc oscb vddr vss sbi_stage_low
x3 oscb n3 vddr vss sbi_stage_low
x4 n3 n4 vddr vss sbi_stage_low
x5 n4 n5 vddr vss sbi_stage_low
x6 n5 n6 vddr vss sbi_stage_low
x7 n6 n7 vddr vss sbi_stage_low
x8 n7 n8 vddr vss sbi_stage_low
x9 n8 n9 vddr vss sbi_stage_low
x10 n9 n10 vddr vss sbi_stage_low
x11 n10 n11 vddr vss sbi_stage_low

* wires between neighbours, 20 um at 0.1 fF/um
cw1 osc vss 2f
cw2 oscb vss 2f
cw3 n3 vss 2f
cw4 n4 vss 2f
cw5 n5 vss 2f
cw6 n6 vss 2f
cw7 n7 vss 2f
cw8 n8 vss 2f
cw9 n9 vss 2f
cw10 n10 vss 2f
* return wire from the last stage past all eleven
cw11 n11 vss 19f
.ends sbi_ring_low
