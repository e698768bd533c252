set num_threads=1
set trim_init_folder=read
