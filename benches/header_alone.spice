* header_alone: drop across the drawn header at 80 mV, loaded by the ring's and the buffer's leakage
.include ../circuits/header.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/clock_buffer_wells.spice
.include ../circuits/sbi_stage.spice
.include ../circuits/sbi_ring_wells.spice

* TEG at 80 mV, header held on
vteg teg 0 0.08
rteg teg vin 10
vg g 0 0
xheader vin g vddr 0 header

* Loads at rest: the buffer with its inputs held, the ring opened into a chain driven from 0
xbuffer 0 vddr clk clkb a1 a2 a3 b1 b2 b3 vddr 0 clock_buffer
xbuffer_wells a1 a2 a3 b1 b2 b3 clk clkb vddr 0 clock_buffer_wells
x1 0 n1 fb1 vddr 0 sbi_stage
x2 n1 n2 fb2 vddr 0 sbi_stage
x3 n2 n3 fb3 vddr 0 sbi_stage
x4 n3 n4 fb4 vddr 0 sbi_stage
x5 n4 n5 fb5 vddr 0 sbi_stage
x6 n5 n6 fb6 vddr 0 sbi_stage
x7 n6 n7 fb7 vddr 0 sbi_stage
x8 n7 n8 fb8 vddr 0 sbi_stage
x9 n8 n9 fb9 vddr 0 sbi_stage
x10 n9 n10 fb10 vddr 0 sbi_stage
x11 n10 n11 fb11 vddr 0 sbi_stage
xwells fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 vddr 0 sbi_ring_wells

* The settled drop is the operating point: nothing here moves, and the store only sets how long
* VDDR takes to get there.
.control
op
let drop_pct = 100 * (v(vin) - v(vddr)) / v(vin)
let load_pa = -1e12 * i(vteg)
echo drop_pct = $&drop_pct
echo load_pa = $&load_pa
.endc
.end
