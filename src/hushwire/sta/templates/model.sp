* hushwire sta: model file handed to write_path_spice (included as is): selects the corner
{lib_line}
