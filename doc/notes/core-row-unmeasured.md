# Core row unmeasured with schematic blocks listed

The first analog configuration of the drawn core listed the LO buffer, the bias and the followers as cells without a layout, as the blocks that stay schematic. signoff then left the core_cg row unmeasured at every corner, because in an analog configuration a listed cell without a layout is not taken as judged. The same bench measured the row once those three blocks were .include lines of the deck and only the core and its children were listed (13.42 dB at tt on the first drawing).

The benches of the whole mixer now include bench/mixer.inc, which includes every block's netlist. In signoff/ilmix.toml, where the blocks are listed, signoff drops the deck's own copies and simulates its own, and in signoff/ilmix_core.toml the three schematic blocks come from those lines.
