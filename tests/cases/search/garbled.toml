[search]
seed = 1
population = 16
generations = 
