[search]
seed = 1
population = 16
generations = 2
max_evaluations = 47
reach = 0.1
recombination = 0.3
weights = [[1.0, 1.0, 1.0]]
