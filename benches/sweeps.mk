# mismatch and crossing sweeps, outside CI
