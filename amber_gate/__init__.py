"""amber-gate cell characteriser"""
