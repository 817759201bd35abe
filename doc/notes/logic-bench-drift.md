# Drift check in the logic bench had the wrong sign

The drift scenario first counted handovers in the wrong direction, because a longer path asks for less delay. The check was corrected; the controller was right.
