# Wootick

Wootick is a bang-bang digital PLL that multiplies a 400 MHz reference to 2.4, 3.2 or 4.0 GHz for the PHY of a wide stacked-memory interface. It is built in ASAP7 low-threshold FinFETs at 0.7 V ±5 % over 0 to 105 °C. The analog blocks are hand-written SPICE subcircuits, and the loop logic is synthesisable SystemVerilog clocked by the reference, which runs inside ngspice through d_cosim and Verilator.

```
 ref ──┬───────────────────────────────► bbpd ──early──► logic (SystemVerilog, reference domain)
       │                                  ▲             │ g1..g7        t0..t30 l0..l4 h0 h1
       │                            div/divb            ▼               ▼
 bias ─nbias─► band ─vbp─► dac (base + 10-bit segmented) ─vring─► ring ─p/n─► buffer ─► clk_out
                                                                                 │
                                                 divider ÷6/8/10 ◄───────────────┘
```

The loop locks with binary-weighted bang-bang gain after "A Compact, Low-Power Low-Jitter Digital PLL" (sections "Proposed DPLL Architecture" and "DPLL Adaptive Algorithm"). The detector's weight w starts large, halves on every sign change and doubles after eight equal signs, and KR doubles after three consecutive doublings. The DAC has 31 thermometer MSB units, five binary LSB sources and two half-MSB sources that keep a unit from switching near LSB codes 00000 and 11111 (same document, section "DPLL Circuit Implementation"). The decoder shows every code as code + 16 LSB, so every step is one LSB and a unit switches only where the LSB field passes 7 to 8.

## Results

Figures come from the closed-loop bench (bench `loop` of signoff/wootick.toml), which runs every analog block as transistors with the logic in d_cosim. They are schematic figures, with estimated wire loads and no extracted layout. Power adds the logic's power from OpenSTA on the synthesised netlist. Rows that are not met or not built are listed in signoff/pending, which CI prints.

RESULTS_TABLE

Other figures printed by the same runs:

OTHER_TABLE

The lock transient at tt, drawn by doc/plot_lock.py from the bench's cycle table:

![lock transient](doc/lock_tt.png)

## Use

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | Builds the cosim library, the kit views and the synthesised logic, then runs the closed-loop bench at one corner (tt, ss or ff) and prints lock, duty cycle, spur and power |
| `make test` | What CI runs: build from source, pytest, `signoff run signoff/wootick.toml` whole, and a print of signoff/pending |

Both need the sign-off command `signoff`, which is installed on the machine and is not part of this project. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN. The tools used are ngspice 45 with the kit's BSIM-CMG OSDI model, Verilator, Icarus Verilog, Yosys with read_slang and OpenSTA, all on the machine. Python packages (numpy, scipy, matplotlib, pytest) are installed from PyPI into build/venv by the Makefile.

## CPU time

CPU_TABLE

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and pll.sp, which wires them with the wire loads |
| rtl/ | Loop logic and the d_cosim wrapper (rtl/README.md has the vector tables) |
| wootick/ | Measurement code and the closed-loop bench |
| bench/ | Block testbenches and the behavioural loop deck, kept as design aids. They judge no row |
| syn/ | Synthesis and logic power |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases/ holds inputs written here |
| doc/ | Design review findings, design failures and the lock plot |
