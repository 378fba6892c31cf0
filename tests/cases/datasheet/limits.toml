# datasheet results case: two rows of the macro and one of the logic
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain_300k"
about = "gain at f0, 300 kHz trim"
figure = "trim.gain_300k_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "logic_bench"
about = "control logic bench errors"
figure = "logic.bench_errors"
max = 0

[[spec]]
name = "model_f0"
about = "model against transistors, f0 at the same code"
figure = "model.f0_err_pct"
min = -3
max = 3
unit = "%"
