* pump case, a listed cell that is not drawn
