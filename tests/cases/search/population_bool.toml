[search]
seed = 1
population = true
generations = 2
max_evaluations = 48
reach = 0.1
recombination = 0.3
weights = [[1.0, 1.0, 1.0]]
