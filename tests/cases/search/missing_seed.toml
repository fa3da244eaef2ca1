[search]
popsize = 2
generations = 3
max_evaluations = 48
weights = [[1.0, 1.0, 1.0]]
