[search]
seed = 1
popsize = 2
generations = 
