toy layout (a stand-in: the checker reads only its CRC)
