* Ring of eleven self-bias inverter stages
.subckt sbi_ring osc oscb fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 vddr vss

* stages
* osc and oscb stand for n1 and n2. Each stage's well net is a port, because the well diodes
* sit in sbi_ring_wells beside the ring
x1 n11 osc fb1 vddr vss sbi_stage
x2 osc oscb fb2 vddr vss sbi_stage
x3 oscb n3 fb3 vddr vss sbi_stage
x4 n3 n4 fb4 vddr vss sbi_stage
x5 n4 n5 fb5 vddr vss sbi_stage
x6 n5 n6 fb6 vddr vss sbi_stage
x7 n6 n7 fb7 vddr vss sbi_stage
x8 n7 n8 fb8 vddr vss sbi_stage
x9 n8 n9 fb9 vddr vss sbi_stage
x10 n9 n10 fb10 vddr vss sbi_stage
x11 n10 n11 fb11 vddr vss sbi_stage
.ends sbi_ring
