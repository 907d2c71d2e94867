# timer
