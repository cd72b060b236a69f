"""The real-number model of Banos, its block simulations and the benches that run it."""
