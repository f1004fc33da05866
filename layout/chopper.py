from chopper_in import draw

# the demodulator and feedback chopper: the input chopper's floorplan at ip/chopper.sp's sizes
if __name__ == "__main__":
    draw("chopper")
