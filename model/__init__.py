"""Discrete-time model of the madrona-trim modulator and the block simulations that set it."""
