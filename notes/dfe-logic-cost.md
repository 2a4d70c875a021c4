# The DFE mode's cost in the logic's flow

`signoff sim signoff/unmurk.toml flow` (3 threads) on the logic of commit 0c82cbf (the
tap search, DFE_CFG, `tap_o`; rtl/ of 0088dd4 differs from it in comments only), flow/
unchanged. Before: the figures of the leaner logic (notes: the leaner logic, commit 1b71c70).

| | before (1b71c70) | after (0c82cbf) |
|---|---|---|
| cells in the flow's synthesis (synth_stat.txt) | 5,929 | 6,229 |
| flip-flops | 698 (418 DFFASRHQNx1, 280 DFFHQx4) | 719 (431 DFFASRHQNx1, 288 DFFHQx4) |
| synthesised area | 780.5 um2 | 813.1 um2 |
| design area (final) | 875 um2 | 912 um2 |
| setup slack slow / fast | 0.0207 / 0.1634 ns | 0.0131 / 0.1657 ns |
| hold slack slow / fast | 0.0198 / 0.0105 ns | 0.0322 / 0.0159 ns |
| route violations, derate, period | 0, 5 %, 0.64 ns | 0, 5 %, 0.64 ns |
| flow_cpu_s, flow_wall_s | 1921, 954 | 5527, 2436 |

Every flow row of the limits file is met. The worst setup path at slow is still the read
multiplexer, paddr_i[2] to prdata_o[4] (13.1 ps), now of 22 words. Detailed routing took
2,048 CPU s (1,976 user, 72 system, its log) against 1,320 before; the machine carried other
benches' runs beside it (the logic bench's among them), so the flow's CPU and wall time
compare poorly. Generic
cells (`make synth`): 5,333 and 719 flip-flops, against 5,197 and 698 before.
