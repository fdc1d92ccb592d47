# Parallel fingers merged in the channel's runs

Magic writes every finger of a drawn transistor as a device of its own. With the TIA, the mixer pair and the follower pair drawn, the cells of a channel run held 481 MOS devices, and a channel run at typical with one sensing reading took 413 s of CPU against 275 s with those three blocks as schematics (`signoff sim` of a scratch configuration, both runs side by side, commit 7003f0d). At that cost every channel and search run of CI grows by half, and CI would take well over its 45 minutes.

The channel's and the search's commands (benches/channel.py and benches/deck.py) therefore merge the parallel fingers of the netlist that signoff hands them before they simulate it (extract/fingers.py). Fingers with the same gate, bulk, length and finger width between the same two nets become one device with ng fingers, and each junction area and perimeter goes to the net it belongs to. The kit's models scale current, charge and threshold mismatch with the total width (the mismatch sigma goes with 1/sqrt(w l)), so the merged device is the same circuit. Every extracted capacitance stays as it is. The 481 devices become 173; the DAC array's ring of dummies and its reference fingers, which share their nets, merge too.

Both ways, on the same tree (commit 7f64280, scratch configurations, runs side by side):

| Run | Fingers as extracted | Merged |
|---|---|---|
| channel, tt, one sensing reading: phase error | 0.0026 deg | 0.0042 deg |
| the same run: CPU time | 339 s | 142 s |
| search, slow, -20 C, nominal die: residual | -0.08138 uA | -0.08140 uA |
| the same run: CPU time | 51 s | 23 s |

`--per-finger` on either command simulates the netlist as written. The benches that signoff runs as decks (tia, noise, mixer, buffer, hold, comparator, and the search of signoff/dac.toml) take the netlist as it is, because they take seconds.
