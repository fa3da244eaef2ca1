[search]
seed = 1
population = 16
generations = 2
max_evaluations = 48
reach = 0.1
recombination = 0.3
weights = [[0.0, 0, 0.0]]
