# ---------------------------------------------------------------------------
# cell_mutex_both.toml    Mutex whose hold rows disagree where both grants are set
# ---------------------------------------------------------------------------
inputs  = ["R1", "R2"]
outputs = { G1 = "IQ1", G2 = "IQ2" }

[statetable]
nodes = ["IQ1", "IQ2"]
rows = [
  "L L : - - : L L",
  "H L : - - : H L",
  "L H : - - : L H",
  "H H : H - : H L",
  "H H : - H : L H",
  "H H : L L : X X",
]
