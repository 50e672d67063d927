# pa_ctrl

pa_ctrl holds the trim code and the low-power mode bit of elbalun_pa and sequences its enable around a transmit request. It is synthesisable SystemVerilog in `rtl/pa_ctrl.sv`, clocked at 32 MHz. A rise of `tx_on` asserts `en` and starts a settle count, and `ready` tells the radio when RF may be applied. A fall of `tx_on` clears `ready` first and `en` some cycles later, so the radio can ramp its drive down before the bias is removed.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 32 MHz system clock |
| rst_n | input | 1 | reset, asserted asynchronously, released through a two-flop synchronizer |
| tx_on | input | 1 | transmit request, synchronous to clk |
| trim_we | input | 1 | trim write strobe, synchronous |
| trim_wdata | input | 3 | trim code to write |
| mode_we | input | 1 | mode write strobe, synchronous |
| mode_wdata | input | 1 | mode to write (1 = low power) |
| trim | output | 3 | drives TRIM2 to TRIM0 of elbalun_pa |
| en | output | 1 | drives EN of elbalun_pa |
| ready | output | 1 | RF may be applied |
| lp | output | 1 | low-power mode (1 = low power), straight from the mode flop |

The port order is fixed. The main bench connects pa_ctrl to ngspice by position (inputs first, then outputs, most significant bit first), and `tests/test_rtl.py` instantiates it the same way. elbalun_pa has no pin for `lp` yet.

The d_cosim instance of the main bench still lists the seven inputs and five outputs from before the mode bit. A small ngspice-45 deck with that instance and `build/rtl/pa_ctrl.vvp` built from the RTL of commit 87fe9a5 ran to the end with two warnings of mismatched input and output counts (7/9 and 5/6), and `trim` came out of reset at 4. `trim`, `en` and `ready` keep their places because the new ports come last in each direction, but `mode_we` and `mode_wdata` are left undriven. The main bench itself was not run with the new module.

## Parameters

| Parameter | Value | Basis |
|---|---|---|
| NOMINAL_TRIM | 4 | nominal code of the output replica, the code that the trim search picks at tt (3 at ss_hot and ss_cold, 4 at ff_cold and ss_hot_lowrc in the sign-off run of e2487dc) |
| SETTLE | 36 cycles (1.125 us) | at least twice the longest bias settling time, 0.543 us at ss_cold with the core extracted, rounded up with a cycle to spare |
| RAMPDOWN | 8 cycles (250 ns) | placeholder for the radio's ramp-down time |

## Operation

After reset `trim` holds NOMINAL_TRIM, `lp` is 0 (nominal mode) and `en` and `ready` are low. The history flop of `tx_on` resets high, so a `tx_on` that is held through a reset does not enable the PA. A fresh rise is needed.

The rising clock edge that first sees `tx_on` high asserts `en` and loads the settle count. `ready` rises SETTLE edges later. The edge that first sees `tx_on` low clears `ready` and loads the ramp-down count, and `en` falls RAMPDOWN edges after that.

| Case | Behaviour |
|---|---|
| `tx_on` falls during the settle count | `ready` never rises, and `en` falls RAMPDOWN edges after the fall |
| `tx_on` rises again during the ramp-down | `en` stays high and the settle count restarts |
| reset while enabled | `en` and `ready` clear at once, without the ramp-down, `trim` returns to NOMINAL_TRIM and `lp` to 0 |

## Registers

| Register | Width | Reset | Strobe | Data | Output |
|---|---|---|---|---|---|
| trim code | 3 | NOMINAL_TRIM | `trim_we` | `trim_wdata` | `trim` |
| mode | 1 | 0, nominal mode | `mode_we` | `mode_wdata` | `lp` |

A write (the strobe high at a rising edge) loads the data only while `en` is low. A write on the edge that asserts `en` is refused too, so neither the code nor the mode changes under a rising EN. Both registers take their write condition from one signal, so a trim write and a mode write on the same edge are either both accepted or both refused. The registers are reset asynchronously by the synchronized reset, as the sequencer is.

## Settle and ramp-down counts

The settle time is the time from EN rising at the pin until the output stage's quiescent current stays within 2% of its final value. The main bench measures it at every corner, at its first trim probe from power-up and at the final enable, and ss_cold is the slowest. SETTLE was set from the main bench with pa_bias, pa_output and pa_trap extracted (the sign-off run of commit bcaedc7, where ss_cold gave 0.530 us against 0.490 us on the schematic). In the sign-off run of e2487dc the longest was 0.5312 us, from power-up at ss_cold, and twice that is 1.0625 us, exactly 34 cycles, so SETTLE holds with no spare. The low-power mode's sign-off run of f5c88d8 gave 0.537 us, 1 % over half of 34 cycles, so SETTLE became 36 cycles. With the driver at twice its current the main bench gave 0.543 us from power-up at ss_cold (`signoff sim signoff/elbalun_pa.toml main --corner ss_cold,tt` at commit 0db0d70), 0.541 us at the final enable and 0.537 us at the low-power enable, and 36 cycles are 2.07 times the longest. It must be measured again whenever pa_bias changes its gate feeds or decoupling. The main bench prints no figures when the current has not settled by the time `ready` rises.

The specification gives no ramp-down time for the radio, so RAMPDOWN is a placeholder. With the small tone left on while EN falls, the thin-oxide devices of the driver and output stage stay below 1.34 V at every corner run, so the count does not guard stress at small drive. It must be set from the radio's own ramp-down time.

## Build

`make rtl` compiles the module with `iverilog -g2012` into `build/rtl/pa_ctrl.vvp`, which the main bench loads. The file must contain pa_ctrl as its only top module, because ngspice's Icarus interface takes the ports of the first top module it finds. The module starts with a `timescale`, which sets the Verilog tick (1 ns) that the interface uses.
