* detector case
