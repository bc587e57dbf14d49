"""Real-number model of km_mixer and its Icarus runner."""
