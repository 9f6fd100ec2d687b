* ring case
