# The DFE mode's cost in the logic's flow

`signoff sim signoff/unmurk.toml flow` (3 threads), flow/ unchanged, two runs by hand: the
logic of commit 0c82cbf (DFE_CFG, `tap_o`, the tap search from one start tap) and of
414e874 (the search from three start taps; run on the merge b2a0a4b, whose rtl/ is
414e874's). Before: the figures of the leaner logic (notes: the leaner logic, commit
1b71c70).

| | before (1b71c70) | 0c82cbf | 414e874 |
|---|---|---|---|
| cells in the flow's synthesis (synth_stat.txt) | 5,929 | 6,229 | 6,363 |
| flip-flops | 698 (418 DFFASRHQNx1, 280 DFFHQx4) | 719 (431, 288) | 726 (436, 290) |
| synthesised area | 780.5 um2 | 813.1 um2 | 826.4 um2 |
| design area (final) | 875 um2 | 912 um2 | 924 um2 |
| setup slack slow / fast | 0.0207 / 0.1634 ns | 0.0131 / 0.1657 ns | 0.0219 / 0.1606 ns |
| hold slack slow / fast | 0.0198 / 0.0105 ns | 0.0322 / 0.0159 ns | 0.0323 / 0.0157 ns |
| route violations, derate, period | 0, 5 %, 0.64 ns | 0, 5 %, 0.64 ns | 0, 5 %, 0.64 ns |
| flow_cpu_s, flow_wall_s | 1921, 954 | 5527, 2436 | 2320, 994 |

Every flow row of the limits file is met in both runs. The worst setup path at slow is
still the read multiplexer, now of 22 words (paddr_i to prdata_o: 13.1 ps in 0c82cbf's
run, 21.9 ps in 414e874's). The machine carried other benches' runs beside the first
(the logic bench's among them), whose detailed routing took 2,048 CPU s; the second's
took 1,827 (1,320 before), so the first run's CPU and wall time compare poorly.
Generic cells (`make synth`): 5,197 and 698 flip-flops before, 5,333 and 719 at 0c82cbf,
5,390 and 726 at 414e874.
