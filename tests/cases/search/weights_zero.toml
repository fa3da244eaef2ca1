[search]
seed = 1
popsize = 2
generations = 3
max_evaluations = 48
weights = [[0.0, 0, 0.0]]
