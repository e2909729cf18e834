name = "buffer_50p
[load
