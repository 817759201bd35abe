# Register port ready after the register reset

Failure: the clk_hk registers are reset by hk_cfg_n, which is reg_rst_n released through two flip-flops, so they take no write on the first two clk_hk edges after reg_rst_n rises. A RATIO write of 9 about 8 ns after the register reset read back 4, and STATUS showed nothing (design review R38).

Fix: the registers keep their synchronised release, and two STATUS bits report it. STATUS[12] is hk_cfg_n itself, so it reads 1 exactly when a write on the next clk_hk edge will be taken. STATUS[13] is set by a write on any edge at which hk_cfg_n is still low, and is cleared by writing 1 to it once the port is ready. The registers and the flag decide on the same value of hk_cfg_n at the same edge, so every write is either taken or flagged, and not both. The flag stays set through later writes, and a write that would set and clear it in one cycle leaves it set.

Reset of the flag: it cannot be reset by hk_cfg_n, because it has to count the writes on the edges during which hk_cfg_n is low. It is reset by reg_rst_n directly, so its release is asynchronous to clk_hk. Its input is low unless a write is made on that edge, and a flop whose input equals its reset value ends at that value whether or not it saw the release, so a release of reg_rst_n close to an edge with no write cannot upset it. Only a write on the very edge at which reg_rst_n is released can leave the flag undecided. The datasheet therefore asks that no write be made on a clk_hk edge less than the flip-flop recovery time after reg_rst_n rises. A release inside that window can also make the synchroniser count from the next edge. The ready edge then comes one cycle later, and STATUS[12] and the flag follow it because both use hk_cfg_n. Writes while reg_rst_n is low are ignored and set nothing.

Taking writes directly on reg_rst_n would have put every register flop on the asynchronous release that the synchroniser is there to avoid, so it was not done.

Test: the logic bench writes RATIO and OVERRIDE on each of the first four clk_hk edges after the register reset (scenarios ready_ratio_N and ready_override_N). Edges 1 and 2 are refused with STATUS[13] set, and edges 3 and 4 are taken. On the controller before this change the same scenarios lost the writes on edges 1 and 2 with nothing in STATUS.
