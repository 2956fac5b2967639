    sequencer #(
        .DIFF_MIN(6),
        .DIFF_MAX(20),
        .CM_MIN(-22)
    ) core (
