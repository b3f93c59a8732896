* akiden_inductors: lumped inductors and bond wire outside the core

* values of the gain-stage load (L1), the output tanks (L2, L3) and the board's input inductor
* (Lg), shared by akiden_top and the benches that build their own top level
.param ind_l1=1.05n ind_l2=2.8n ind_l3=2.8n ind_lg=3.2n
* L1 1.05 nH, down from 1.8 nH: gout's tank with the output stage's gates and their Miller part
*   moves up with the output tanks. At 0.9 nH drain efficiency at P1dB fell under 35% at a corner.
* L2 = L3 2.8 nH: the drawn drains alone hold about the 1.5 pF with which 2.8 nH resonates at
*   2.44 GHz, so with Ct the tanks sit below the band. At 2.4 nH the peak of S21 rose by only
*   0.05 GHz and M2's Vds at P1dB reached 1.98 V at ff_cold.
* Lg 3.2 nH with the 1 nH input bond wire in series matches the gain stage's input (S11 at most
*   -15 dB across 2.40 to 2.48 GHz at tt). The retunes are in the design notes.

* on-chip load, Q 8 at 2.44 GHz, 100 fF to vss at each end
.subckt akiden_ind_onchip a b vss l=2.8n
.param rs={2*3.14159265*2.44e9*l/8}
Lind a n {l}
Rser n b {rs}
Ca a vss 100f
Cb b vss 100f
.ends akiden_ind_onchip

* off-chip input inductor, Q 30 at 2.44 GHz
.subckt akiden_ind_board a b l=4.3n
.param rs={2*3.14159265*2.44e9*l/30}
Lind a n {l}
Rser n b {rs}
.ends akiden_ind_board

* n bond wires of one pad, 1 nH and 0.1 ohm each
* Neighbouring wires couple by 0.3, so n of them act as one inductor of 1 nH (1 + 0.3 (n - 1)) / n.
.subckt akiden_bondwire a b n=1
Lbond a x {1n*(1 + 0.3*(n - 1))/n}
Rbond x b {0.1/n}
.ends akiden_bondwire
