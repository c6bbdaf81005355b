Generated from signoff's spec/table.md and spec/values.csv of `signoff sim signoff/oradet.toml calibration --corner tt,ss_cold,ff_hot --at tmax=10p -j 3` at commit cbe4d62, 2026-12-25: the calibration bench of `make step-check` at half its 20 ps step limit, schematic. Its 20 ps half is the clean-clone run of `.ci/run` at 8bfb3f8 (the same circuit and bench), whose figures stand beside these in the last table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock cycles from reset release to done (DAMP armed), transistors and logic through d_cosim | at most 176 | 169.28 | cycles | tt tmax=10p | 169.27 | 169.28 | met on the schematic |
| sensor supply current, driver excluded | at most 1 | 0.50218 | mA | ff_hot tmax=10p | 0.31768 | 0.50218 | met on the schematic |
| no decision in 200 cycles after done on a quiet supply (step switching) | at most 0 | 0 | pulses | tt tmax=10p | 0 | 0 | met on the schematic |
| code that the whole circuit calibrates to, within 5 mV of mid range | at least 6, at most 9 | 8 | code | tt tmax=10p | 8 | 8 | met on the schematic |

Every value:

| row | where | value | unit | netlist |
| --- | --- | --- | --- | --- |
| calibration | tt tmax=10p | 169.2773 | cycles | schematic |
| calibration | ss_cold tmax=10p | 169.2772 | cycles | schematic |
| calibration | ff_hot tmax=10p | 169.2702 | cycles | schematic |
| sensor_current | tt tmax=10p | 0.3975276 | mA | schematic |
| sensor_current | ss_cold tmax=10p | 0.3176765 | mA | schematic |
| sensor_current | ff_hot tmax=10p | 0.5021764 | mA | schematic |
| quiet_after_done | tt tmax=10p | 0.0 | pulses | schematic |
| quiet_after_done | ss_cold tmax=10p | 0.0 | pulses | schematic |
| quiet_after_done | ff_hot tmax=10p | 0.0 | pulses | schematic |
| code_centred_system | tt tmax=10p | 8.0 | code | schematic |
| code_centred_system | ss_cold tmax=10p | 8.0 | code | schematic |
| code_centred_system | ff_hot tmax=10p | 8.0 | code | schematic |

Against 20 ps (written by reading the calibration runs' logs of both runs, rounded):

| corner | code 20 / 10 ps | cycles 20 / 10 ps | sensor mA 20 / 10 ps | pulses after done 20 / 10 ps |
|---|---|---|---|---|
| tt | 8 / 8 | 169.27 / 169.28 | 0.3978 / 0.3975 | 0 / 0 |
| ss_cold | 8 / 8 | 169.28 / 169.28 | 0.3175 / 0.3177 | 0 / 0 |
| ff_hot | 8 / 8 | 169.27 / 169.27 | 0.5032 / 0.5022 | 0 / 0 |
